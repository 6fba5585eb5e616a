.. Written by python3 -m buckle_rows.analysis.swing_study from the runs of swing.csv.

.. csv-table:: Model against ngspice: swings in mV, delays to 5 mV in ps, capacitances of a read of opposite data
   :header: "corner", "load L (um)", "swing", "model swing", "zeta", "R1 (kohm)", "R2 (kohm)", "R3 (kohm)", "I (uA)", "C_D (fF)", "C_CD (fF)", "gain", "rest", "model", "model, Miller", "opposite", "model", "model, Miller"

   tt_27, 0.13, 26.45, 26.62, 1.297, 1.002, 0.9369, 0.9936, 78.4, 22.09, 56.46, 6.426, 19.83, 14.66, 19.59, 69.59, 48.55, 81.86
   ss_m40, 0.13, 23.37, 23.52, 1.31, 1.068, 0.9946, 1.058, 65, 22.17, 59.09, 7.306, 24.35, 17.4, 24.19, 86.85, 54.83, 98.29
   tt_27, 0.2, 46.1, 46.18, 1.406, 1.562, 0.964, 1.538, 78.12, 22.75, 57.17, 5.65, 18.49, 14.18, 18.19, 95.35, 65.03, 103.5
   ss_m40, 0.2, 35.91, 36, 1.389, 1.499, 1.016, 1.479, 64.86, 22.82, 59.78, 6.551, 22.8, 16.86, 22.5, 106.8, 67.88, 115
   tt_27, 0.3, 71.73, 71.71, 1.526, 2.276, 1.002, 2.233, 77.76, 23.71, 58.17, 4.569, 18.08, 14.38, 17.58, 124.9, 87.47, 128.6
   ss_m40, 0.3, 52.45, 52.49, 1.481, 2.056, 1.045, 2.022, 64.68, 23.75, 60.76, 5.499, 22.15, 16.93, 21.55, 130.9, 86.08, 135.2
   tt_27, 0.4, 97.47, 97.35, 1.628, 2.992, 1.043, 2.927, 77.41, 24.66, 59.15, 3.671, 18.05, 14.85, 17.46, 151.2, 111, 152.2
   ss_m40, 0.4, 69.18, 69.15, 1.562, 2.615, 1.077, 2.565, 64.51, 24.68, 61.73, 4.569, 21.99, 17.3, 21.14, 152.6, 105.2, 154.2
   tt_27, 0.55, 137.3, 137, 1.754, 4.111, 1.118, 4.006, 76.84, 26.08, 60.64, 2.716, 18.2, 15.79, 17.8, 190.8, 149.5, 189.6
   ss_m40, 0.55, 95.06, 94.93, 1.668, 3.48, 1.13, 3.403, 64.23, 26.08, 63.18, 3.503, 22.06, 18.12, 21.12, 184.8, 136.3, 183.7
   tt_27, 0.7, 179, 178.5, 1.853, 5.308, 1.213, 5.149, 76.22, 27.51, 62.04, 2.104, 18.38, 16.98, 18.6, 234.3, 192.9, 231.7
   ss_m40, 0.7, 122, 121.7, 1.758, 4.389, 1.195, 4.278, 63.94, 27.48, 64.56, 2.771, 22.24, 19.13, 21.57, 218.9, 170.4, 216.2
