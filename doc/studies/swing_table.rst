.. Written by python3 -m buckle_rows.analysis.swing_study from the runs of swing.csv.

.. csv-table:: Model against ngspice: swings in mV, delays to 5 mV in ps, capacitances of a read of opposite data
   :header: "corner", "load L (um)", "swing", "model swing", "zeta", "R1 (kohm)", "R2 (kohm)", "R3 (kohm)", "I (uA)", "C_D (fF)", "C_CD (fF)", "gain", "rest", "model", "model, Miller", "opposite", "model", "model, Miller"

   tt_27, 0.13, 26.45, 26.62, 1.305, 1.002, 0.9369, 0.9933, 78.4, 22.09, 58.17, 6.426, 19.98, 14.9, 16.97, 59.05, 49.55, 63.11
   ss_m40, 0.13, 23.37, 23.52, 1.318, 1.068, 0.9946, 1.057, 65, 22.17, 60.8, 7.306, 24.28, 17.68, 20.71, 70.46, 55.93, 74.67
   tt_27, 0.2, 46.1, 46.18, 1.415, 1.562, 0.964, 1.538, 78.12, 22.75, 58.88, 5.65, 18.7, 14.41, 16.09, 81.05, 66.35, 82.03
   ss_m40, 0.2, 35.91, 36, 1.398, 1.499, 1.016, 1.478, 64.86, 22.82, 61.49, 6.551, 22.86, 17.12, 19.64, 88.01, 69.21, 89.58
   tt_27, 0.3, 71.73, 71.7, 1.535, 2.276, 1.002, 2.232, 77.76, 23.7, 59.81, 4.569, 18.32, 14.6, 15.94, 108.2, 89.15, 105.9
   ss_m40, 0.3, 52.45, 52.48, 1.489, 2.056, 1.045, 2.022, 64.68, 23.75, 62.41, 5.499, 22.27, 17.18, 19.24, 110.4, 87.68, 108.9
   tt_27, 0.4, 97.47, 97.35, 1.636, 2.992, 1.043, 2.926, 77.41, 24.65, 60.73, 3.671, 18.31, 15.06, 16.15, 134, 113, 129.8
   ss_m40, 0.4, 69.18, 69.15, 1.57, 2.615, 1.077, 2.565, 64.51, 24.68, 63.31, 4.569, 22.15, 17.55, 19.25, 131.8, 107, 128.2
   tt_27, 0.55, 137.3, 137, 1.763, 4.111, 1.118, 4.006, 76.84, 26.08, 62.12, 2.716, 18.48, 16.01, 16.84, 173.8, 152, 168.3
   ss_m40, 0.55, 95.06, 94.93, 1.676, 3.48, 1.13, 3.403, 64.23, 26.08, 64.66, 3.503, 22.26, 18.36, 19.68, 164.3, 138.4, 158.9
   tt_27, 0.7, 179, 178.5, 1.862, 5.308, 1.213, 5.149, 76.22, 27.51, 63.52, 2.104, 18.69, 17.2, 17.87, 217.7, 195.9, 211.8
   ss_m40, 0.7, 122, 121.7, 1.766, 4.389, 1.195, 4.278, 63.94, 27.48, 66.03, 2.771, 22.47, 19.37, 20.45, 199.2, 173.1, 192.8
