Amplitude control of the cascoded core
======================================

The cascoded core design/pierce_cascode is fed from VDD1 by a current source instead of a header switch, and a fast amplitude control lowers that current once the oscillation has grown. The quiescent current sets the small-signal gain margin and the start-up, and the control sets the settled swing, so the two no longer pull against each other. The control acts through the header current alone, never through the cascode gates (DR-16). Every part is drawn from sg13_lv devices, cap_cmim and the kit's poly resistors, and all of it is off while EN is low.

Header current source
---------------------

XMSRC (200 um by 0.3 um, 40 fingers) drives VP from VDD1. Its gate VG is the gate and drain of the diode XMREF (5 um by 0.3 um), so the source carries 40 times the diode current while it is saturated. A 81 um square cap_cmim (XCVP, about 9.9 pF) holds VP at AC ground.

One rppd resistor sets every current of the control. XRB (0.5 um by 120 um, about 61 kohm) pulls about 10 uA through the pMOS diode XMBP, and pMOS copies of XMBP bias the detector's pull-ups and feed the nMOS diode XMNB. From XMNB the sink XMRS draws about 20 uA out of VG, which is the reference of the header, and XMCT gives the transconductor its 20 uA tail. XMBE (gate EN) opens the resistor's path in sleep, XMBU and XMGU pull NBP and VG to VDD1, and XMNBH holds NBN at VSS, so the source, the reference and the copies are off with EN low.

At the slow corners the core cannot take 40 times the reference with its supply fully on, so the source runs in triode and acts as a switch there. The start current is what the source delivers at the quiescent point, with the control at rest. eggtimer bench headroom prints it at every corner, with the source's headroom, and make cascode at commit 0e15c22 gives 0.36 mA at ss_wcs_cold to 0.73 mA at ff_bcs_cold.

Detector, threshold and transconductor
--------------------------------------

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - what it does
   * - divider
     - XRA (rppd), XRM (rhigh), XRC (rppd), switch XMDE
     - makes VB about 0.6 V and VB2 about 0.095 V below it, both fixed fractions of VDD1
   * - coupling
     - XCC (5.8 um cap_cmim), XRG (rhigh, 0.5 um by 60 um)
     - carries the swing of XI to DG, which rests at VB
   * - detector
     - XMD (pMOS follower, 4 um by 0.3 um), pull-up XMDU (2 uA), XCPK (13 um cap_cmim, 0.255 pF)
     - pulls PK down to the negative peaks of DG plus one V_SG
   * - replica
     - XMDR (as XMD) and XMDRU (as XMDU), gate at VB2
     - gives REF, which is VB2 plus the same V_SG
   * - transconductor
     - pair XMCA and XMCB (2 um by 0.7 um), tail XMCT, mirror XMCD and XMCM
     - steers the tail to the REF side as PK falls below REF and returns that current into VG

At rest PK sits about 0.095 V above REF, and the pair keeps most of its tail on the PK side. As the swing grows, PK falls, the REF side takes the tail, and XMCM injects its current into VG, so XMREF and the source carry the reference less that current. The replica cancels the follower's V_SG over process and temperature. What it does not cancel is the extra V_SG of the follower's short conduction near each peak, which grows with temperature. The middle leg of the divider is rhigh and the outer legs are rppd, so the threshold falls as rhigh falls with temperature, which takes part of that rise out. The pair runs in strong inversion (2 um by 0.7 um), which lowers the loop gain near balance. With a weak-inversion pair (10 um by 0.3 um) the envelope of XO did not settle at ss_wcs_cold and wandered by up to 69 % with the present detector (eggtimer amplitude on a netlist copy at commit 0e15c22, nominal and seeds 2 and 8, and AR-1 in doc/design_review.rst).

XMPKH and XMREFH hold PK and REF at VDD1 in sleep. At the EN edge PK therefore starts above REF, and the control cannot act before the bias and the swing are valid.

Testbenches and targets
-----------------------

eggtimer amplitude runs three decks at every locked corner, each in its own run folder with one thread, and eggtimer bench zin holds the quiescent margin. They run in make cascode.

.. list-table::
   :header-rows: 1

   * - testbench
     - what it does
   * - benches/amplitude.sp
     - 2.2 us from the EN edge (10 ns) with the full BVD model of the 1.05 GHz resonator and a 50 mV step in series with R_M 20 ns after EN; ngspice writes the waveforms and the largest voltage across every terminal pair of every MOS, and measures the same figures its own way for a cross-check
   * - benches/settled_bias.sp
     - an operating point with VP and VG held at their means over the final window, which gives the headroom of M1, M1C, M2, M2C and the source in the settled state without the swing
   * - benches/detector.sp
     - the enabled core without its resonator, a 0.36 V burst at 1.05 GHz reaching XI through 10 pF from 50 ns, and PK's fall
   * - benches/zin.sp
     - the signoff zin testbench with the drawn source, at the 12 corners and over 40 mismatch samples at typical

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
     - target
   * - settled motional current
     - the current of the kick source, amplitude of each cycle from the EN edge on, mean over the last 300 cycles (286 ns), which outlasts the 200 ns period of the limit cycle that the review found (AR-1)
     -
   * - peak motional current
     - largest absolute sample over the whole run
     - at most 1.35 mA
   * - overshoot
     - largest cycle amplitude over the settled value
     - at most 5 %
   * - swing on XI and XO
     - the least peak-to-peak cycle of the final window, and the smaller pin
     - at least 350 mVpp
   * - settled
     - every cycle of the final window of the motional current, XI and XO within 1 % of its mean, and less than 1 % change over the last 20 cycles
     - settled
   * - time to 90 %
     - from EN until the envelope of each pin first reaches 90 % of its settled value, the later pin
     - at most 1.5 us
   * - VDD1 current
     - mean over the last 100 ns, and its peak as step means
     -
   * - device voltage
     - largest of gate to source, drain and bulk of every MOS over the run
     - at most 1.32 V
   * - headroom
     - V_DS - V_DSAT at the settled bias
     - at least 0 for M1, M1C, M2, M2C and the source
   * - attack time
     - from the burst until PK has covered 90 % of its fall
     - at most 30 ns
   * - quiescent gain margin
     - -Re(Z_in)/R_M at f_s with the control at rest
     - at least 4.0

The figures of each run are checked against ngspice's own measures of the same run: the peak motional current against meas max and min, the settled motional current against omega C_m times half the peak-to-peak of the voltage across C_m, the swings against the peak-to-peak of the last period, and the VDD1 current against meas avg. A difference above 2 % fails the command under a check of its own, which no row of signoff/pending can hold, and a run that has not settled is a miss of its own. At typical, the time to 90 % agrees with a hand calculation within 16 %: the kick starts the motional current at 50 mV / sqrt(L_m/C_m) = 0.42 uA, the envelope grows with tau = 2 L_m / (R_M (m - 1)) = 124 ns at the quiescent margin m = 4.54, so 0.9 of 1.217 mA is reached 20 ns + 124 ns ln(2607) = 0.996 us after EN, against 1.185 us from the run, which also holds the bias settling and the last part of the growth under control.

Figures at the 12 corners
-------------------------

The table below was printed by eggtimer amplitude with its 300-cycle window, for the design at commit 0e15c22, before the output buffer was added, at schematic level with V_DD1 = VDD = 1.2 V. With the buffer in place (commit 1a03f4c) the figures move by less than 0.4 % and 5 mVpp, and doc/design_review.rst, Review of the output buffer, gives both side by side. Currents are in mA, the swing is the smaller pin in mVpp, the time to 90 % in us and the headroom in mV at the settled bias, for M1, M1C, M2, M2C and the source in that order.

.. list-table::
   :header-rows: 1

   * - corner
     - settled
     - peak
     - overshoot %
     - swing
     - t90
     - I(VDD1)
     - peak I(VDD1)
     - VP V
     - VBN V
     - VBP V
     - headroom
     - most V
   * - typical
     - 1.217
     - 1.228
     - 0.94
     - 459
     - 1.185
     - 0.381
     - 0.828
     - 0.797
     - 0.479
     - 0.078
     - +15 +93 +167 +29 +255
     - 1.259
   * - ss_wcs_cold
     - 1.080
     - 1.104
     - 2.22
     - 401
     - 1.293
     - 0.331
     - 0.688
     - 0.945
     - 0.552
     - 0.033
     - +23 +239 +277 +34 +135
     - 1.267
   * - ss_bcs_cold
     - 1.089
     - 1.098
     - 0.84
     - 417
     - 1.220
     - 0.345
     - 0.734
     - 0.943
     - 0.552
     - 0.031
     - +23 +238 +277 +34 +137
     - 1.267
   * - ss_wcs_hot
     - 1.185
     - 1.186
     - 0.03
     - 433
     - 1.475
     - 0.370
     - 0.701
     - 0.808
     - 0.495
     - 0.148
     - -2 +63 +84 +54 +210
     - 1.258
   * - ff_bcs_cold
     - 1.312
     - 1.313
     - 0.06
     - 519
     - 1.108
     - 0.400
     - 1.011
     - 0.666
     - 0.538
     - 0.018
     - +143 -68 +175 +12 +411
     - 1.304
   * - ff_wcs_cold
     - 1.293
     - 1.293
     - 0.03
     - 497
     - 1.118
     - 0.382
     - 0.936
     - 0.664
     - 0.539
     - 0.017
     - +144 -71 +175 +12 +413
     - 1.300
   * - ff_bcs_hot
     - 1.418
     - 1.419
     - 0.05
     - 549
     - 1.377
     - 0.485
     - 0.948
     - 0.689
     - 0.421
     - 0.142
     - -11 -31 +50 +11 +320
     - 1.280
   * - ff_wcs_hot
     - 1.342
     - 1.342
     - 0.06
     - 501
     - 1.409
     - 0.447
     - 0.897
     - 0.675
     - 0.412
     - 0.135
     - -12 -36 +49 +8 +337
     - 1.270
   * - sf_cold
     - 1.164
     - 1.172
     - 0.69
     - 431
     - 1.156
     - 0.396
     - 0.867
     - 0.878
     - 0.535
     - 0.043
     - +18 +220 +272 -31 +196
     - 1.261
   * - sf_hot
     - 1.335
     - 1.335
     - 0.01
     - 497
     - 1.403
     - 0.432
     - 0.842
     - 0.743
     - 0.472
     - 0.164
     - -12 +50 +78 -13 +270
     - 1.258
   * - fs_cold
     - 1.179
     - 1.184
     - 0.39
     - 454
     - 1.124
     - 0.354
     - 0.824
     - 0.724
     - 0.598
     - 0.012
     - +179 -95 +170 +85 +356
     - 1.297
   * - fs_hot
     - 1.275
     - 1.276
     - 0.03
     - 480
     - 1.387
     - 0.407
     - 0.797
     - 0.736
     - 0.434
     - 0.123
     - -0 -33 +51 +78 +280
     - 1.269

The detector's attack time is 7.4 ns (ff_bcs_cold) to 16.9 ns (ss_wcs_hot), against 30 ns. The envelope settles at every corner, and the smaller swing, the overshoot, the time to 90 % and the device voltages meet their targets. Two targets are missed. The peak motional current is 1.419 mA at ff_bcs_hot, above the design's 1.35 mA and below the specification's 1.5 mA. The settled current rises with temperature and is highest with the small capacitors of the bcs corner. At the settled bias a device of the stack is out of saturation at 9 corners. M1C is 69 mV to 95 mV into triode at the cold fast corners (ff_bcs_cold, ff_wcs_cold, fs_cold), where VP settles at 0.66 V to 0.72 V while the bias cell holds VBN at 0.54 V to 0.60 V. At 125 C M1 is up to 12 mV and M1C up to 37 mV into triode, and M2C is 31 mV and 13 mV into triode at sf_cold and sf_hot. The bias cell was sized for the quiescent point, and VBN does not follow the trip point down as VP falls under control. The source stays at least 135 mV beyond saturation.

Quiescent point
---------------

The table below gives the quiescent point with the control at rest, from eggtimer bench zin (margin and VDD1 current) and eggtimer bench headroom (start current of the source, its headroom, and the least headroom of M1, M1C, M2 and M2C) in make cascode at commit 0e15c22. At rest the transconductor already passes part of its tail into VG, which lowers the start current. At ss_wcs_hot, where the source runs in triode, the margin falls to 3.956 against the design's target of 4.0. Over the 40 mismatch samples at typical the least margin is 4.446 (typical seed 20).

.. list-table::
   :header-rows: 1

   * - corner
     - gain margin
     - I(VDD1) mA
     - start mA
     - source headroom mV
     - least stack headroom mV
   * - typical
     - 4.540
     - 0.666
     - 0.579
     - -48
     - +31
   * - ss_wcs_cold
     - 4.235
     - 0.436
     - 0.362
     - -94
     - +46
   * - ss_bcs_cold
     - 4.368
     - 0.459
     - 0.371
     - -100
     - +46
   * - ss_wcs_hot
     - 3.956
     - 0.563
     - 0.487
     - -57
     - +28
   * - ff_bcs_cold
     - 4.756
     - 0.831
     - 0.730
     - -18
     - +39
   * - ff_wcs_cold
     - 4.769
     - 0.776
     - 0.690
     - -6
     - +38
   * - ff_bcs_hot
     - 4.355
     - 0.807
     - 0.704
     - +57
     - +14
   * - ff_wcs_hot
     - 4.233
     - 0.743
     - 0.656
     - +74
     - +12
   * - sf_cold
     - 4.700
     - 0.647
     - 0.559
     - -68
     - +41
   * - sf_hot
     - 4.247
     - 0.703
     - 0.613
     - -9
     - +18
   * - fs_cold
     - 4.666
     - 0.628
     - 0.543
     - -58
     - +44
   * - fs_hot
     - 4.187
     - 0.667
     - 0.581
     - +5
     - +23

The stack keeps at least +12 mV at every corner, but over 40 mismatch samples at ff_wcs_hot and sf_hot five samples leave saturation, by up to 19.8 mV (M1, ff_wcs_hot, seed 27). With the header switch before the current source, none of those samples did (DR-21).

Small-signal prediction
-----------------------

eggtimer analyse models the source at its quiescent current. It takes the gate voltage of XMSRC from an ngspice sweep of V_DD1 of the drawn core at each corner, because the reference is set by a kit resistor that the device tables do not hold, and it solves the bias with XMSRC's table current at that gate voltage, so the triode and the saturated source are both covered. The small-signal matrix holds XMSRC's g_ds and capacitances on VP, the VP decap, and XCC in series with the detector's gate on XI (doc/small_signal.rst). For the design at commit 0e15c22 it predicts 4.481 at typical and 3.913 at ss_wcs_hot, its worst corner, against 4.540 and 3.956 from the zin testbench, 1.30 % and 1.09 % low. tests/test_bias_cell.py holds this to 2 % at both corners.

Mismatch
--------

make amplitude-mismatch runs eggtimer amplitude over 40 mismatch samples at typical, ff_wcs_hot, ff_wcs_cold, ss_wcs_cold and ff_bcs_hot. Each sample draws the MOS mismatch of the kit's mismatch sections at a fixed seed (1 to 40), and the MIM and resistor values stay at the corner's own. A seed draws the same mismatch at every corner. About 200 runs of 100 s each make it too long for CI. The table below gives the figures of the 40 samples of each corner from least to largest, for the design at commit 0e15c22. The first four corners come from make amplitude-mismatch before ff_bcs_hot was added to it, and ff_bcs_hot from eggtimer amplitude --sample-corners ff_bcs_hot with the same seeds. Those transients were run with a 200-cycle window, and their waveforms were judged again with the 300-cycle window and its settled-bias points, which the table gives, without a new transient.

.. list-table::
   :header-rows: 1

   * - corner
     - settled mA (mean, sigma)
     - peak mA
     - smaller swing mVpp
     - overshoot %
     - t90 us
     - samples missing a target
   * - typical
     - 1.126 to 1.306 (1.227, 0.043)
     - 1.138 to 1.314
     - 424 to 497
     - 0.12 to 1.26
     - 1.176 to 1.207
     - 1 (M1 at the settled bias)
   * - ff_wcs_hot
     - 1.258 to 1.411 (1.345, 0.038)
     - 1.259 to 1.412
     - 467 to 533
     - 0.03 to 0.09
     - 1.398 to 1.431
     - 40 (settled bias in all, peak above 1.35 mA in 18)
   * - ff_wcs_cold
     - 1.189 to 1.393 (1.291, 0.052)
     - 1.191 to 1.393
     - 455 to 538
     - 0.00 to 0.72
     - 1.092 to 1.160
     - 37 (settled bias in 35, peak above 1.35 mA in 6, not settled in 1)
   * - ss_wcs_cold
     - 0.993 to 1.180 (1.103, 0.046)
     - 1.007 to 1.193
     - 369 to 453
     - 0.00 to 2.61
     - 1.275 to 1.350
     - 14 (settled bias in 11, not settled in 3)
   * - ff_bcs_hot
     - 1.337 to 1.487 (1.422, 0.039)
     - 1.337 to 1.488
     - 514 to 584
     - 0.03 to 0.08
     - 1.362 to 1.398
     - 40 (settled bias in all, peak above 1.35 mA in 38)

No sample passes the specification's 1.5 mA or falls below its 300 mVpp, and none overshoots by more than 5 % or takes longer than 1.5 us to 90 %. The largest device voltage over the samples is 1.312 V (ff_wcs_cold, seed 36). Seed 39 gives the highest settled current at every fast corner and seed 20 the lowest. At ff_wcs_cold seed 39 settles at 1.393 mA, which is the high extreme of the threshold for the start-up testbench (DR-24). Four samples ring outside the 1 % band, which is what is left of AR-1: at ss_wcs_cold XI by 1.30 % in seed 18 and XO by 2.25 % in seeds 5 and 24, and at ff_wcs_cold XO by 1.10 % in seed 9. At ff_bcs_hot the peak reaches 1.488 mA in seed 39, 0.8 % under the row, so the row has almost no room left for extraction at that corner.

A larger coupling capacitor (10 um) that would move every corner about 6 % lower made ss_wcs_cold ring by 4.5 % and delayed 90 % of the envelope at ss_wcs_hot to 1.636 us (eggtimer amplitude on a netlist copy of commit 0e15c22), so it was not taken.
