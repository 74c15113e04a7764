Comparator offsets
==================

Written by ``make offsets`` (tools/sweeps.py) on 2026-12-25, from the schematic. The run was:

    signoff sim signoff/sweeps.toml offset --corner tt,slow_cold -j 4 --out build/sweeps/offset --samples 20

============  =========  =======  =========  ==========  ============  ======  ========
Row           Corner     Samples  Mean (mV)  Sigma (mV)  3 sigma (mV)  Least   Greatest
============  =========  =======  =========  ==========  ============  ======  ========
offset_above  slow_cold  20       1.56       8.20        24.59         -17.90  13.58   
offset_above  tt         20       3.46       9.87        29.61         -20.20  18.19   
offset_below  slow_cold  20       -3.39      6.08        18.23         -17.66  4.94    
offset_below  tt         20       -5.19      7.54        22.61         -24.59  3.60    
============  =========  =======  =========  ==========  ============  ======  ========
