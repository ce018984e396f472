Crossings
=========

The four corners of the specification move process, resistors, capacitors,
supply and temperature together. The crossings pull them apart: slow
transistors against fast passives and the reverse, and fast transistors hot at
the low supply. Each block's shortest bench runs once at each crossing on the
schematic, with no mismatch. The crossings are outside CI, except
slow_cold_bcs, which is a corner of every configuration in ``signoff/``, and
fast_hot, which ``signoff/miyor_macro.toml`` runs with the other supply and
temperature ends of the paired corners, so that every row holds there on
every landing.

=============  =======  ==========  =====================  ======  ======  ==========
Crossing       Process  npn13G2     Resistors, capacitors  VCC     Temp    EN level
=============  =======  ==========  =====================  ======  ======  ==========
slow_cold_bcs  ss       wcs         bcs                    2.25 V  -40 C   1.08 V
fast_hot       ff       bcs         bcs                    2.25 V  125 C   1.08 V
fast_hot_wcs   ff       bcs         wcs                    2.25 V  125 C   1.08 V
slow_hot_bcs   ss       wcs         bcs                    2.5 V   125 C   1.32 V
fast_cold_wcs  ff       bcs         wcs                    2.5 V   -40 C   1.32 V
=============  =======  ==========  =====================  ======  ======  ==========

Running them
------------

You run the crossings from the project's root with::

   make crossings

It calls ``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0``
for sparam, noise, dc and bias_loop at each crossing, then prints the table
below, the commit that it ran on, and every row that signoff reported as
missed. The dc figures are those at the crossing's own supply and temperature.
It then runs sparam at each crossing on the whole macro extracted with wire
resistance (``benches/crossings_macro.toml``) and prints its figures. It
exits non-zero when a row is missed or a run gives no figures. A full pass
took 13 minutes for the first part at commit 771c939 and 23 minutes at
commit 25ae190, and the whole command 33 minutes there.

The configuration ``benches/crossings.toml`` includes ``signoff/miyor.toml``,
``benches/supply_corners.toml`` (for fast_hot) and
``benches/crossing_corners.toml``, which holds the three crossings of
passives against transistors that CI does not run;
``benches/crossings_macro.toml`` includes those three with
``signoff/miyor_macro.toml``, which holds the other two. They are kept out of ``signoff/`` because CI
runs every configuration there.

First cut
---------

``make crossings`` on the schematic at commit e9e422d, whose circuits are the
first cut:

==============================  =============  ========  ============  ============  =============
Figure                          slow_cold_bcs  fast_hot  fast_hot_wcs  slow_hot_bcs  fast_cold_wcs
==============================  =============  ========  ============  ============  =============
S21 min, 2.40-2.48 GHz (dB)     **12.863**     14.601    15.724        13.405        16.348
S21 max, 2.40-2.48 GHz (dB)     13.464         15.352    15.908        14.03         **16.479**
S11 max, 2.40-2.48 GHz (dB)     -18.76         -15.122   -15.735       -20.688       -14.581
Rollett K min                   56.316         85.619    105.46        104.18        81.588
Rollett delta max               0.93688        0.92859   0.92199       0.90836       0.94346
NF at 2.44 GHz (dB)             1.4666         2.1719    2.0145        2.5579        1.1101
Vce max, EN high (V)            1.2927         1.0634    1.0667        1.2142        1.2863
Vce max, EN low (V)             0.54797        0.78581   0.82781       0.82222       0.76665
Input current / ratio           0.97796        1.01      1.0275        1.0299        1.0065
Sink current / ratio            0.99381        0.99645   0.99843       1.013         1.0334
Supply power (mW)               20.049         31.008    30.634        35.486        22.472
Bias loop margin (deg)          77.44          69.9      72.82         72.87         79.75
==============================  =============  ========  ============  ============  =============

Two rows were missed. S21 at slow_cold_bcs was 12.86 dB against the 13 dB
floor. At fast_cold_wcs the top of the band reached 16.48 dB, over the 16 dB
bound of the stretch row s21_top, so the crossings spanned 3.6 dB. The cause
and the fix are in ``doc/failures.rst``.

After the mend
--------------

``make crossings`` on the schematic at commit ea69633. The load is re-weighted
and centred, Lload is 1.2 nH, and the core carries the floorplan's estimate of
the base bus on rfb:

==============================  =============  ========  ============  ============  =============
Figure                          slow_cold_bcs  fast_hot  fast_hot_wcs  slow_hot_bcs  fast_cold_wcs
==============================  =============  ========  ============  ============  =============
S21 min, 2.40-2.48 GHz (dB)     13.727         15.528    15.615        14.259        16.479
S21 max, 2.40-2.48 GHz (dB)     13.994         15.88     15.767        14.498        **16.551**
S11 max, 2.40-2.48 GHz (dB)     -14.955        -15.8     -16.419       -16.253       -15.525
Rollett K min                   44.783         64.536    74.6          81.404        57.277
Rollett delta max               0.93766        0.92963   0.92277       0.90976       0.9439
NF at 2.44 GHz (dB)             1.4159         2.0826    2.0069        2.4641        1.0976
Vce max, EN high (V)            1.2927         1.0644    1.0662        1.2153        1.2799
Vce max, EN low (V)             0.55076        0.80049   0.8448        0.83534       0.78358
Input current / ratio           0.97798        1.0101    1.0275        1.0301        1.0065
Sink current / ratio            0.99367        0.99607   0.99816       1.0118        1.0315
Supply power (mW)               20.022         30.985    30.613        35.444        22.419
Bias loop margin (deg)          77.44          69.92     72.83         72.89         79.75
==============================  =============  ========  ============  ============  =============

Every binding row holds at every crossing. The crossings now span 2.8 dB.
Before the base-bus estimate was added (commit 3a6aab7), slow_cold_bcs gave
13.96 dB.

On the extracted core
---------------------

``make crossings`` at commit b81343f, with the core simulated from its
extracted layout and Lg set again on it (5.3 nH):

==============================  ==============  ==============  ==============  ==============  ==============
Figure                          slow_cold_bcs   fast_hot        fast_hot_wcs    slow_hot_bcs    fast_cold_wcs
==============================  ==============  ==============  ==============  ==============  ==============
S21 min, 2.40-2.48 GHz (dB)     13.947          15.742          15.721          14.443          16.617
S21 max, 2.40-2.48 GHz (dB)     14.175          16.056          15.908          14.639          16.732
S11 max, 2.40-2.48 GHz (dB)     -16.372         -17.224         -17.915         -17.602         -16.567
Rollett K min                   46.86           65.276          77.189          82.823          60.539
Rollett delta max               0.93726         0.92908         0.92213         0.909           0.94362
NF at 2.44 GHz (dB)             1.422           2.1001          2.0175          2.483           1.1032
Vce max, EN high (V)            1.2927          1.0685          1.069           1.2199          1.2758
Vce max, EN low (V)             0.74661         1.0962          1.1222          1.1505          1.0889
Input current / ratio           0.98323         1.0167          1.0345          1.0352          1.015
Sink current / ratio            0.99894         1.002           1.0044          1.0155          1.0389
Supply power (mW)               20.006          31.098          30.76           35.501          22.489
Bias loop margin (deg)          74.65           66.75           70.53           69.85           77.25
==============================  ==============  ==============  ==============  ==============  ==============

Every binding row still holds at every crossing, and the crossings span
2.8 dB. With EN low the collectors sit higher than on the schematic (up to
1.15 V), because the extracted rail and its decoupling discharge more slowly
in the dc bench's disabled phase; the own row vce_disabled holds them to
1.5 V.

With Le at 0.37 nH
------------------

Le was raised from 0.35 to 0.37 nH so that the top of the band holds 16 dB
in the mismatch run at tt (16.07 dB before, 15.89 dB after). ``make
crossings`` on the extracted core at commit 5854d0d with that change alone,
which is commit eadbb4b:

==============================  ==============  ==============  ==============  ==============  ==============
Figure                          slow_cold_bcs   fast_hot        fast_hot_wcs    slow_hot_bcs    fast_cold_wcs
==============================  ==============  ==============  ==============  ==============  ==============
S21 min, 2.40-2.48 GHz (dB)     13.784          15.55           15.532          14.283          16.42
S21 max, 2.40-2.48 GHz (dB)     14.017          15.866          15.717          14.482          **16.532**
S11 max, 2.40-2.48 GHz (dB)     -17.455         -17.213         -17.895         -18.776         -16.513
Rollett K min                   47.098          65.706          77.575          83.185          60.971
Rollett delta max               0.93725         0.92908         0.92214         0.90904         0.94361
NF at 2.44 GHz (dB)             1.4375          2.1221          2.0413          2.5061          1.1161
Vce max, EN high (V)            1.2927          1.0685          1.069           1.2199          1.2758
Vce max, EN low (V)             0.74662         1.0958          1.1222          1.146           1.0889
Input current / ratio           0.98087         1.0139          1.032           1.0333          1.0119
Sink current / ratio            0.99894         1.002           1.0044          1.0155          1.039
Supply power (mW)               19.992          31.069          30.734          35.48           22.469
Bias loop margin (deg)          74.65           66.75           70.53           69.85           77.25
==============================  ==============  ==============  ==============  ==============  ==============

Every binding row holds at every crossing, and fast_hot now holds the 16 dB
stretch bound as well.

The drawn macro
---------------

``make crossings`` at commit 771c939 (the tables' commit f8f4d19 changes
documents only), with both blocks extracted with capacitance only, the
series spoiler shortened to 6.8 um for the tank loop's wiring, and the soft
start in the bias block:

==============================  ==============  ==============  ==============  ==============  ==============
Figure                          slow_cold_bcs   fast_hot        fast_hot_wcs    slow_hot_bcs    fast_cold_wcs
==============================  ==============  ==============  ==============  ==============  ==============
S21 min, 2.40-2.48 GHz (dB)     14.267          16.026          16.055          14.725          16.901
S21 max, 2.40-2.48 GHz (dB)     14.495          **16.365**      **16.289**      14.94           **17.074**
S11 max, 2.40-2.48 GHz (dB)     -17.385         -17.412         -18.15          -18.122         -16.722
Rollett K min                   46.537          64.29           87.919          82.698          63.41
Rollett delta max               0.94714         0.93993         0.93574         0.92087         0.95471
NF at 2.44 GHz (dB)             1.404           2.0845          1.9952          2.4642          1.0929
Vce max, EN high (V)            1.2428          1.0615          1.0633          1.2131          1.2801
Vce max, EN low (V)             0.57164         0.14577         0.20678         0.26167         0.48173
Input current / ratio           1.0032          1.0123          1.027           1.0262          1.0286
Sink current / ratio            1.0264          1.0093          1.0096          1.0155          1.0623
Supply power (mW)               21.299          32.46           31.917          **36.855**      24.224
Bias loop margin (deg)          67.01           62.5            67.17           69.63           65.68
==============================  ==============  ==============  ==============  ==============  ==============

The same command then runs sparam on the whole macro extracted with wire
resistance (``benches/crossings_macro.toml``, which includes
``signoff/miyor_macro.toml``):

==============================  ==============  ==============  ==============  ==============  ==============
Figure                          slow_cold_bcs   fast_hot        fast_hot_wcs    slow_hot_bcs    fast_cold_wcs
==============================  ==============  ==============  ==============  ==============  ==============
S21 min, 2.40-2.48 GHz (dB)     14.175          15.726          15.375          14.374          16.373
S21 max, 2.40-2.48 GHz (dB)     14.328          15.991          15.691          14.48           **16.622**
S11 max, 2.40-2.48 GHz (dB)     -14.313         -15.388         -16.538         -14.633         -15.353
Rollett K min                   9.0613          7.937           8.9479          9.8375          7.1794
Rollett delta max               0.94292         0.93566         0.92949         0.91707         0.94776
==============================  ==============  ==============  ==============  ==============  ==============

Every binding row holds at every crossing. With capacitance only, the top of
the band passes the 16 dB stretch bound at three crossings, 0.45 dB above
the same figure with wire resistance at fast_cold_wcs, which is the reading
to go by (``doc/datasheet.rst``, Gain with the wiring). With wire resistance
only fast_cold_wcs passes it, at 16.62 dB. The supply power at slow_hot_bcs
(2.5 V, 125 C) reads 36.9 mW; the specification states its 36 mW at the
typical corner, where it is 27.6 mW, so the crossings script reports it as a
miss although the row judges tt alone.

The re-centred tank
-------------------

``make crossings`` at commit 25ae190, with the tank cmim at 42.8 um and Le at
0.40 nH (``doc/failures.rst``, S21 spread over every corner of the macro with
wire resistance), both blocks extracted with capacitance only. The first
part took 23 minutes:

==============================  ==============  ==============  ==============  ==============  ==============
Figure                          slow_cold_bcs   fast_hot        fast_hot_wcs    slow_hot_bcs    fast_cold_wcs
==============================  ==============  ==============  ==============  ==============  ==============
S21 min, 2.40-2.48 GHz (dB)     13.64           15.386          16.222          14.175          16.839
S21 max, 2.40-2.48 GHz (dB)     13.995          15.866          **16.26**       14.543          **16.913**
S11 max, 2.40-2.48 GHz (dB)     -19.219         -17.14          -17.838         -19.98          -16.338
Rollett K min                   46.896          64.811          88.586          83.09           64.092
Rollett delta max               0.94714         0.93993         0.93576         0.92093         0.95468
NF at 2.44 GHz (dB)             1.4468          2.1414          2.0159          2.5266          1.1118
Vce max, EN high (V)            1.2428          1.0616          1.0633          1.2131          1.2801
Vce max, EN low (V)             0.57164         0.14577         0.20678         0.26167         0.48173
Input current / ratio           0.99959         1.0081          1.0233          1.0234          1.0239
Sink current / ratio            1.0264          1.0093          1.0096          1.0155          1.0624
Supply power (mW)               21.277          32.417          31.879          **36.824**      24.192
Bias loop margin (deg)          67.01           62.49           67.17           69.63           65.68
==============================  ==============  ==============  ==============  ==============  ==============

and on the whole macro extracted with wire resistance:

==============================  ==============  ==============  ==============  ==============  ==============
Figure                          slow_cold_bcs   fast_hot        fast_hot_wcs    slow_hot_bcs    fast_cold_wcs
==============================  ==============  ==============  ==============  ==============  ==============
S21 min, 2.40-2.48 GHz (dB)     13.611          15.156          15.622          13.92           16.469
S21 max, 2.40-2.48 GHz (dB)     13.913          15.577          15.732          14.199          **16.502**
S11 max, 2.40-2.48 GHz (dB)     -15.987         -15.508         -16.581         -16.343         -15.164
Rollett K min                   9.276           7.9899          8.9178          10.009          7.3672
Rollett delta max               0.94291         0.93566         0.9295          0.91713         0.94773
==============================  ==============  ==============  ==============  ==============  ==============

Every binding row holds at every crossing. With wire resistance only
fast_cold_wcs passes the 16 dB stretch bound, at 16.50 dB; with capacitance
only fast_hot_wcs does as well. The supply power at slow_hot_bcs is again
reported as a miss against the 36 mW that the specification states at the
typical corner only.

Open at the crossings
---------------------

At fast_cold_wcs the top of the band is 16.50 dB with the design's circuit
extracted whole with wire resistance (16.91 dB with capacitance only), over
the 16 dB bound of the stretch row s21_top. That row gates nothing, and the
crossing is not a corner of CI. The excess comes from the fast npn13G2 at
-40 C against wcs passives, and the load cannot take it out without costing
the same at the lowest corners. Three attempts were made on commit 5854d0d,
before the macro was drawn, with Le changed alone (the X1 row is the earlier
table), each run with ``signoff sim signoff/miyor.toml sparam`` at every
corner and the crossing with ``signoff sim benches/crossings.toml sparam
--corner fast_cold_wcs``:

========================================  ====================  ==================  ============================
Attempt                                   fast_cold_wcs, top    slow_hot, floor     slow_hot, 16 mismatch samples
========================================  ====================  ==================  ============================
X1 mend, Le 0.35 nH                       16.73 dB              13.81 dB            not run
Le 0.37 nH                                16.53 dB              13.66 dB            13.44 dB
Le 0.40 nH                                16.24 dB              13.45 dB            not run
Le 0.43 nH                                15.96 dB              13.24 dB            13.02 dB
========================================  ====================  ==================  ============================

The gain then spanned 2.87 dB from slow_hot to fast_cold_wcs, and mismatch
took another 0.22 dB off slow_hot, so the window from 13 to 16 dB held both
ends only with 0.02 to 0.04 dB to spare (Le 0.43 nH), which is no design
margin on the binding row. The design now has Le at 0.40 nH with the tank
re-centred on the macro with wire resistance, where the floor over the
macro's fourteen corners is 13.61 dB (slow_cold_bcs), and the crossing's top
stays listed as unmet in ``signoff/pending`` with its best figure, 16.50 dB.
Reducing the spread itself would take more feedback in the core or a lower
loaded Q, which costs noise figure and gain at the lowest corners.

Note that the resistor corner still moves S21 at tt by -0.28 to +0.14 dB. The
rsil part of it is -0.13 to +0.03 dB. The rest comes from the bias block,
where the rppd and rhigh corners each move the input current and S21 by about
0.07 dB.
