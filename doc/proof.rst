.. ----------------------------------------------------------------------------
.. proof.rst    margins of x1 over the operating temperatures
.. ----------------------------------------------------------------------------

===========
ZOLIN proof
===========

1 Method
========

``make proof`` shows that NM_H, NM_L and the swing of an x1 stage meet the
specification at every temperature of the operating range, -40 °C to
125 °C. It reads the levels figures that ``signoff run signoff/zolin.toml``
wrote for the specification's rows (build/signoff/zolin/spec/values.csv)
at -40, 27 and 125 °C, and runs the levels bench again with ``signoff sim
signoff/zolin.toml levels --at temp=0,85``, which repeats every levels row
at 0 and 85 °C, the rows on 30 mismatch samples among them. Both corners,
tt and ss, are run. ``python -m zolin.proof`` prints one table of the
figures and their margins over the specification's limits, names the
worst temperature of each figure and the temperatures at which a figure
misses, and exits non-zero when a figure misses or a run is missing. A
sampled figure is the mean less three sigma of the 30 samples, which the
locked rows hold to the nominal limit. The locked rows run no samples at
27 °C, so that column is nominal only. CI runs ``make proof`` after the
library's sign-off.

2 Margins of the library
========================

The proof of the library is given below, from the signoff run of commit
e2db4aa and ``signoff sim signoff/zolin.toml levels --at temp=0,85`` on
commit c022a71, whose levels bench and cells are unchanged since. Values
are in volts and margins in millivolts.

.. code-block:: text

   limits (the specification's): nm_h at least 0.1 V, nm_l at least 0.1 V, swing at least 0.5 V
   values in V, margins in mV; 3s is the mean less three sigma of 30 samples
   corner   temp               NM_H          NM_H 3s             NM_L          NM_L 3s            SWING         SWING 3s
   tt        -40    0.2468  +146.8   0.2202  +120.2   0.3536  +253.6   0.3391  +239.1   0.8136  +313.6   0.7841  +284.1
   tt          0    0.2592  +159.2   0.2326  +132.6   0.3283  +228.3   0.3138  +213.8   0.8097  +309.7   0.7801  +280.1
   tt         27    0.2684  +168.4                -   0.3103  +210.3                -   0.8072  +307.2                -
   tt         85    0.2906  +190.6   0.2637  +163.7   0.2688  +168.8   0.2541  +154.1   0.8020  +302.0   0.7722  +272.2
   tt        125    0.3081  +208.1   0.2812  +181.2   0.2378  +137.8   0.2230  +123.0   0.7978  +297.8   0.7678  +267.8
   ss        -40    0.1797   +79.7   0.1552   +55.2   0.3951  +295.1   0.3809  +280.9   0.7416  +241.6   0.7139  +213.9
   ss          0    0.1925   +92.5   0.1678   +67.8   0.3697  +269.7   0.3554  +255.4   0.7383  +238.3   0.7105  +210.5
   ss         27    0.2018  +101.8                -   0.3513  +251.3                -   0.7361  +236.1                -
   ss         85    0.2239  +123.9   0.1989   +98.9   0.3086  +208.6   0.2942  +194.2   0.7314  +231.4   0.7033  +203.3
   ss        125    0.2410  +141.0   0.2158  +115.8   0.2768  +176.8   0.2622  +162.2   0.7280  +228.0   0.6998  +199.8
   worst NM_H    -40 C at ss, margin +79.7 mV
   worst NM_H 3s -40 C at ss, margin +55.2 mV
   worst NM_L    125 C at tt, margin +137.8 mV
   worst NM_L 3s 125 C at tt, margin +123.0 mV
   worst SWING   125 C at ss, margin +228.0 mV
   worst SWING 3s 125 C at ss, margin +199.8 mV
   missed at: no temperature

Every figure meets its limit. NM_H is least at -40 °C and NM_L at 125 °C,
each falling steadily toward that end of the range, and the swing changes
by less than 20 mV over the range at each corner.

3 Fault cold_only
=================

``tests/faults/cold_only.patch`` moves Gv of every x1 body, the bias
slice's replica among them, from 5.0 to 2.9 in the table of design values
and in the CDL, which shortens M_D from 1.32 µm to 0.765 µm. NM_H falls at
every temperature, and its mean less three sigma at ss still rises from
-40 °C to 0 °C, by 5.6 mV in place of 12.6 mV, so it misses 0.10 V at
-40 °C and meets it at 0 °C. The value was found by
building and running the levels bench on the patched layout at ss, -40 and
0 °C for Gv 2.75, 2.9 and 3.25 (mean less three sigma at -40 °C of
0.0926 V, 0.0975 V and 0.1083 V), and Gv 2.9 lies in the middle of the
window. The signoff entry ``cold_only`` must fail ``spec:nm_h_3sigma``.
The proof of the patched copy is given below, from ``signoff sim
signoff/zolin.toml levels --at temp=-40,0,27,85,125`` on a copy of commit
c022a71 with the patch applied and ``make gds`` run.

.. code-block:: text

   limits (the specification's): nm_h at least 0.1 V, nm_l at least 0.1 V, swing at least 0.5 V
   values in V, margins in mV; 3s is the mean less three sigma of 30 samples
   corner   temp               NM_H          NM_H 3s             NM_L          NM_L 3s            SWING         SWING 3s
   tt        -40    0.1771   +77.1   0.1413   +41.3   0.3779  +277.9   0.3642  +264.2   0.7788  +278.8   0.7383  +238.3
   tt          0    0.1812   +81.2   0.1457   +45.7   0.3546  +254.6   0.3405  +240.5   0.7693  +269.3   0.7294  +229.4
   tt         27    0.1847   +84.7                -   0.3381  +238.1                -   0.7630  +263.0                -
   tt         85    0.1958   +95.8   0.1608   +60.8   0.3002  +200.2   0.2856  +185.6   0.7495  +249.5   0.7107  +210.7
   tt        125    0.2062  +106.2   0.1716   +71.6   0.2721  +172.1   0.2572  +157.2   0.7391  +239.1   0.7008  +200.8
   ss        -40    0.1317   +31.7   0.0975    -2.5!  0.4152  +315.2   0.4012  +301.2   0.7187  +218.7   0.6788  +178.8
   ss          0    0.1371   +37.1   0.1031    +3.1   0.3919  +291.9   0.3777  +277.7   0.7110  +211.0   0.6715  +171.5
   ss         27    0.1413   +41.3                -   0.3751  +275.1                -   0.7057  +205.7                -
   ss         85    0.1522   +52.2   0.1185   +18.5   0.3362  +236.2   0.3216  +221.6   0.6940  +194.0   0.6555  +155.5
   ss        125    0.1616   +61.6   0.1280   +28.0   0.3072  +207.2   0.2924  +192.4   0.6857  +185.7   0.6475  +147.5
   worst NM_H    -40 C at ss, margin +31.7 mV
   worst NM_H 3s -40 C at ss, margin -2.5 mV
   worst NM_L    125 C at tt, margin +172.1 mV
   worst NM_L 3s 125 C at tt, margin +157.2 mV
   worst SWING   125 C at ss, margin +185.7 mV
   worst SWING 3s 125 C at ss, margin +147.5 mV
   missed at: -40 C

It names -40 °C and no other temperature. The margin at 0 °C is 3.1 mV, so
a change of the levels bench or of the cells can move the fault out of its
window, and the entry then fails in CI.

4 Fault hot_only
================

NM_L is the margin that shrinks with heat. ``tests/faults/hot_only.patch``
moves Gv of every x1 body, the replica among them, from 5.0 to 56 in the
table of design values and in the CDL, which lengthens M_D from 1.32 µm to
14.785 µm. NM_L falls at every temperature and most at 125 °C, so its mean
less three sigma at tt misses 0.10 V at 125 °C and meets it at 85 °C. Other
levers were tried on the schematic first: a higher V_REF moved NM_L by
under 10 mV for a 50 mV higher V_OH, and a longer M_L raises NM_L. On the
patched layout at tt, Gv 42 and 50 gave 0.1057 V and 0.0975 V at 125 °C,
and Gv 56 was taken to miss by more than a few millivolts. The signoff
entry ``hot_only`` must fail ``spec:nm_l_3sigma``. The proof of the
patched copy is given below, from ``signoff sim signoff/zolin.toml levels
--at temp=-40,0,27,85,125`` on a copy of commit c022a71 with the patch
applied and ``make gds`` run.

.. code-block:: text

   limits (the specification's): nm_h at least 0.1 V, nm_l at least 0.1 V, swing at least 0.5 V
   values in V, margins in mV; 3s is the mean less three sigma of 30 samples
   corner   temp               NM_H          NM_H 3s             NM_L          NM_L 3s            SWING         SWING 3s
   tt        -40    0.4635  +363.5   0.4368  +336.8   0.2664  +166.4   0.2526  +152.6   0.8706  +370.6   0.8414  +341.4
   tt          0    0.4904  +390.4   0.4640  +364.0   0.2316  +131.6   0.2179  +117.9   0.8713  +371.3   0.8424  +342.4
   tt         27    0.5100  +410.0                -   0.2064  +106.4                -   0.8719  +371.9                -
   tt         85    0.5558  +455.8   0.5296  +429.6   0.1477   +47.7   0.1338   +33.8   0.8735  +373.5   0.8450  +345.0
   tt        125    0.5898  +489.8   0.5637  +463.7   0.1040    +4.0   0.0900   -10.0!  0.8747  +374.7   0.8463  +346.3
   ss        -40    0.3461  +246.1   0.3218  +221.8   0.3176  +217.6   0.3038  +203.8   0.7837  +283.7   0.7570  +257.0
   ss          0    0.3730  +273.0   0.3490  +249.0   0.2825  +182.5   0.2686  +168.6   0.7845  +284.5   0.7583  +258.3
   ss         27    0.3927  +292.7                -   0.2570  +157.0                -   0.7852  +285.2                -
   ss         85    0.4390  +339.0   0.4152  +315.2   0.1977   +97.7   0.1838   +83.8   0.7870  +287.0   0.7611  +261.1
   ss        125    0.4738  +373.8   0.4500  +350.0   0.1536   +53.6   0.1396   +39.6   0.7886  +288.6   0.7627  +262.7
   worst NM_H    -40 C at ss, margin +246.1 mV
   worst NM_H 3s -40 C at ss, margin +221.8 mV
   worst NM_L    125 C at tt, margin +4.0 mV
   worst NM_L 3s 125 C at tt, margin -10.0 mV
   worst SWING   -40 C at ss, margin +283.7 mV
   worst SWING 3s -40 C at ss, margin +257.0 mV
   missed at: 125 C

It names 125 °C and no other temperature, with 33.8 mV of margin at
85 °C.

5 Faults in sign-off
====================

Both faults are ``[[fault]]`` entries in ``signoff/zolin.toml``. In the CI
run of commit b0ffc8b, where they ran with the others, signoff's faults
check passed 5 of 5 and gave the following items.

.. code-block:: text

   cold_only caught by spec:nm_h_3sigma: 0.09749956 V (at least 0.1) at ss
   temp=-40, 3sigma of 30 samples; 8 values from 0.0975 to 0.24021, 1 outside
   hot_only caught by spec:nm_l_3sigma: 0.0899946 V (at least 0.1) at tt
   temp=125, 3sigma of 30 samples; 8 values from 0.089995 to 0.32809, 1 outside

Each entry runs its row's 120 sampled levels runs on a patched copy, and
the pair took the faults check to 1082 s, which with make proof put that CI
run over its 60 minutes on 2 cores (doc/ci_time.rst). Both entries are
therefore marked ``release = true``. ``signoff run --release`` runs them,
and CI does not.
