Kvco at the window edges
========================

Written by ``make kvco`` (tools/sweeps.py) on 2026-12-27, from the extracted core and
filter with the bias from its schematic (signoff/fariq.toml). Every code runs at VL
and VH and 5% of the window inside each, at 0 and 85 C, each point from its own
operating point (``benches/kvco.py``). Kvco at an edge is the slope over that 5%,
and the drift is the change of frequency from 0 to 85 C divided by 85 K.
The run was:

    signoff sim signoff/sweeps.toml kvco --corner tt,slow_cold,fast_hot -j 3 --out build/sweeps/kvco

tt
--

========  ====  =============  ==================  =============  ==================
Temp (C)  Code  f at VL (MHz)  Kvco at VL (MHz/V)  f at VH (MHz)  Kvco at VH (MHz/V)
========  ====  =============  ==================  =============  ==================
0         0     374.361        21.31               386.605        0.37              
0         1     381.762        21.52               394.247        0.41              
0         2     389.656        22.50               402.421        0.45              
0         3     397.832        23.42               410.898        0.48              
0         4     407.091        24.57               420.558        0.54              
0         5     416.126        25.46               429.965        0.65              
0         6     425.912        27.28               440.161        0.83              
0         7     436.079        28.46               450.764        1.07              
85        0     364.520        20.36               374.865        0.53              
85        1     371.302        21.31               381.905        0.56              
85        2     378.557        22.28               389.456        0.66              
85        3     386.084        23.34               397.304        0.93              
85        4     394.661        24.55               406.289        1.18              
85        5     402.989        25.77               414.998        1.48              
85        6     412.027        27.11               424.498        1.92              
85        7     421.422        28.55               434.374        2.49              
========  ====  =============  ==================  =============  ==================

Drift from 0 to 85 C at a fixed code and VCTRL, tt:

====  ===================  ===================
Code  Drift at VL (kHz/K)  Drift at VH (kHz/K)
====  ===================  ===================
0     -115.8               -138.1             
1     -123.1               -145.2             
2     -130.6               -152.5             
3     -138.2               -159.9             
4     -146.2               -167.9             
5     -154.6               -176.1             
6     -163.4               -184.3             
7     -172.4               -192.8             
====  ===================  ===================

slow_cold
---------

========  ====  =============  ==================  =============  ==================
Temp (C)  Code  f at VL (MHz)  Kvco at VL (MHz/V)  f at VH (MHz)  Kvco at VH (MHz/V)
========  ====  =============  ==================  =============  ==================
0         0     370.609        30.10               383.209        0.33              
0         1     379.714        32.31               392.525        0.35              
0         2     389.472        34.15               402.503        0.37              
0         3     399.546        35.59               412.862        0.41              
0         4     411.149        36.84               424.745        0.44              
0         5     422.321        37.89               436.250        0.48              
0         6     434.461        39.17               448.752        0.54              
0         7     447.043        40.22               461.722        0.63              
85        0     363.855        28.64               373.957        0.33              
85        1     371.892        29.71               382.229        0.37              
85        2     380.526        30.92               391.119        0.42              
85        3     389.512        31.68               400.370        0.49              
85        4     399.795        32.70               410.996        0.58              
85        5     409.788        33.81               421.328        0.69              
85        6     420.658        35.09               432.600        0.84              
85        7     431.979        36.48               444.369        1.15              
========  ====  =============  ==================  =============  ==================

Drift from 0 to 85 C at a fixed code and VCTRL, slow_cold:

====  ===================  ===================
Code  Drift at VL (kHz/K)  Drift at VH (kHz/K)
====  ===================  ===================
0     -79.5                -108.8             
1     -92.0                -121.1             
2     -105.2               -133.9             
3     -118.0               -147.0             
4     -133.6               -161.8             
5     -147.4               -175.6             
6     -162.4               -190.0             
7     -177.2               -204.2             
====  ===================  ===================

fast_hot
--------

========  ====  =============  ==================  =============  ==================
Temp (C)  Code  f at VL (MHz)  Kvco at VL (MHz/V)  f at VH (MHz)  Kvco at VH (MHz/V)
========  ====  =============  ==================  =============  ==================
0         0     371.914        11.45               384.191        0.50              
0         1     378.088        12.29               390.633        0.80              
0         2     384.637        13.18               397.493        1.06              
0         3     391.450        14.15               404.606        1.27              
0         4     399.019        15.19               412.628        1.42              
0         5     406.467        16.32               420.415        0.93              
0         6     414.441        17.56               428.838        1.22              
0         7     422.737        18.92               437.583        2.10              
85        0     362.767        13.35               373.523        1.13              
85        1     368.579        14.24               379.612        1.36              
85        2     374.776        15.13               386.126        1.66              
85        3     381.183        16.11               392.870        2.03              
85        4     388.436        17.07               400.541        2.52              
85        5     395.446        18.16               407.933        3.07              
85        6     403.022        19.32               415.961        3.78              
85        7     410.841        20.57               424.240        4.54              
========  ====  =============  ==================  =============  ==================

Drift from 0 to 85 C at a fixed code and VCTRL, fast_hot:

====  ===================  ===================
Code  Drift at VL (kHz/K)  Drift at VH (kHz/K)
====  ===================  ===================
0     -107.6               -125.5             
1     -111.9               -129.7             
2     -116.0               -133.7             
3     -120.8               -138.1             
4     -124.5               -142.2             
5     -129.7               -146.9             
6     -134.3               -151.5             
7     -140.0               -157.0             
====  ===================  ===================
