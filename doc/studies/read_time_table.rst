.. Written by python3 -m buckle_rows.analysis.read_time_study table from read_time.csv.

.. csv-table:: Word line at 50% to CD - CDB at 30 and 41 mV and to SO - SOB at 100 mV (ps)
   :header: "corner", "run", "rest CD 30 mV", "rest CD 41 mV", "rest SO 100 mV", "opposite CD 30 mV", "opposite CD 41 mV", "opposite SO 100 mV"

   tt_27, plan, 105, 171, 116, 236, 304, 259
   tt_27, before, 105, 171, 116, 236, 304, 259
   tt_27, after, 91, 143, 109, 193, 249, 231
   tt_m40, plan, 118, 198, 104, 242, 324, 237
   tt_m40, before, 118, 198, 104, 242, 324, 237
   tt_m40, after, 98, 161, 97, 192, 260, 209
   tt_125, plan, 103, 165, 141, 247, 311, 297
   tt_125, before, 103, 165, 141, 247, 311, 297
   tt_125, after, 93, 144, 132, 209, 262, 268
   ss_m40, plan, 172, 313, 135, 314, 457, 285
   ss_m40, before, 172, 313, 135, 314, 457, 285
   ss_m40, after, 141, 258, 125, 253, 373, 252
   ss_125, plan, 142, 236, 183, 307, 402, 358
   ss_125, before, 142, 236, 183, 307, 402, 358
   ss_125, after, 127, 205, 172, 261, 342, 324
   ff_m40, plan, 84, 137, 80, 189, 243, 196
   ff_m40, before, 84, 137, 80, 189, 243, 196
   ff_m40, after, 70, 111, 75, 148, 192, 172
   ff_125, plan, 79, 124, 111, 201, 249, 246
   ff_125, before, 79, 124, 111, 201, 249, 246
   ff_125, after, 72, 108, 104, 169, 207, 221
