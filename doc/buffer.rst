Output buffer of the cascoded core
==================================

The cascoded core design/pierce_cascode drives its pin OUT from a small buffer on VDD. The buffer takes the resonator swing from XO through a coupling capacitor, squares it in a self-biased inverter and two more inverters, and passes it to OUT through a clock gate. The gate opens only once the amplitude control has taken over, so OUT stays low while the oscillation grows and its first pulse is whole. With EN low the buffer draws no current and OUT is held low. Every part is drawn from sg13_lv devices and one cap_cmim, and the buffer is drawn at schematic level only.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - what it does
   * - coupling
     - XCO, a 5 um square cap_cmim from XO to OI
     - carries the swing of XO to the first inverter and blocks its DC level
   * - first inverter
     - XMO1P (2 um) and XMO1N (1 um), footer XMO1E (gate EN), hold XMO1H
     - amplifies the swing at OI into OA, with its input at its own trip point
   * - self-bias
     - XMOFN (nMOS 0.15 um by 4 um, gate VDD) and XMOFP (pMOS 0.5 um by 4 um, gate VSS) from OI to OA
     - a balanced transmission gate that holds OI at the trip point without a DC current
   * - inverters
     - XMO2P (0.9 um) and XMO2N (0.5 um) into OB, XMO3P and XMO3N into OC
     - square the clock and give both of its phases
   * - valid detector
     - XMVC (pMOS 4 um by 0.5 um, gate CD), sinks XMVS (nMOS 1.6 um by 1 um) and XMVSH (0.4 um by 1 um, switched by XMVSW while VAL is low), hold XMVH, two inverters to VAL
     - VLD rises once the control's transconductor steers more than half its tail, and falls once it steers less than 0.4 of it
   * - latch
     - transmission gates XML1N/XML1P (open while OB is low) and XML2N/XML2P (closed while OB is low), inverters XML3 and XML4, clear XMLR
     - passes VAL to LQ only while OB is low, and clears LQ at once while VAL is low
   * - clock gate and driver
     - NAND XMOGP1, XMOGP2, XMOGN1, XMOGN2 of OB and LQ, driver XMOUP (5 um, 2 fingers) and XMOUN (2.5 um)
     - OUT is OB while LQ is high and low otherwise

All devices but the self-bias gate have L = 0.13 um.

The transmission gate sets the DC level of OI and OA equal, which is the trip point of the first inverter, so a symmetric swing at OI crosses it at equal intervals and the duty cycle of OA stays near 50 %. Because the gate carries no DC current, the mean of its current over a cycle must be zero. A single nMOS conducts more when its terminals are low, so with a large swing the bias slides. The pMOS is therefore sized for the same conductance as the nMOS, and their square terms cancel. With this balance OI stays at 0.620 V, 0.616 V and 0.613 V for 0.2 Vpp, 0.4 Vpp and 0.6 Vpp at XO at typical (a probe of the buffer alone driven by a sine, with the gate at 2 um). With a pMOS as narrow as the nMOS it fell by 47 mV over the same range, and the duty cycle at OUT was 41 % to 43 %. The gate length of 4 um halves the gate's conductance against 2 um, and the loss that the buffer puts on XO falls with it (see Load on XO).

The valid detector reads the transconductor of the amplitude control (doc/amplitude.rst). XMVC copies the current of the mirror's diode XMCD 1:1, and XMVS with XMVSH sinks the current of XMNB, which is half the tail of XMCT, while VAL is low. Once VAL is high XMVSH is switched off, so VAL falls only when the steered current drops below 0.4 of the tail. The hysteresis keeps VAL from dithering where the settled share lies close to the threshold (review BR-2). At rest the pair passes part of its tail to the REF side, and this share grows with temperature. A schematic probe of the core, with an earlier buffer whose control was the same, read 0.068 of the tail at rest at ss_wcs_cold and 0.320 at ff_bcs_hot, and 0.680 to 0.752 in the settled state, over typical, ss_wcs_cold, ss_wcs_hot, ff_bcs_hot, sf_hot and fs_cold. Half the tail lies between the two with room on both sides. A threshold at a quarter of the tail made VAL rise at rest at the hot corners, and OUT gave its first edge with 1 mVpp on XO at ss_wcs_hot and sf_hot.

VLD moves slowly, so the latch keeps it away from OUT while OB is high. It is open while OB is low and holds LQ while OB is high, and the NAND gates OB with LQ, so LQ can rise only while the gate's output is low. Only a VAL edge within about 20 ps before OB rises can still shorten the first pulse (review BR-4). XMLR clears the latch as soon as VAL falls. Without it, OUT stayed high when the oscillation stopped with EN high and OB came to rest above the NAND's threshold (review BR-1). A latch of clocked inverters was tried first. The clock edges raised its floating inner nodes above VDD, to 1.327 V in the amplitude testbench at ss_wcs_cold and 1.446 V in the enable testbench at typical, against the 1.32 V of the thin-oxide devices. With the latch of transmission gates of least width, the largest voltage across any device of the core is 1.305 V in the amplitude testbench and 1.296 V in the enable testbench (commit bfd06d9).

Sleep and enable
----------------

With EN low, XMO1E cuts the first inverter and XMO1H holds OA at VDD, so OI goes to VDD through the transmission gate, OB is low and OC high. XMVH holds VLD at VSS, so VAL is low, the latch is open and LQ follows VAL low. The NAND output is high and OUT is low. No path from VDD to VSS conducts, and the core's power-down current with the buffer in place is at most 28.6 nA at 27 C (ff_wcs_cold), against 21.5 nA without it (eggtimer bench leakage at commit bfd06d9).

After the EN edge the first inverter starts from OA at VDD and the transmission gate brings OI to the trip point. The inverters then toggle on the growing swing, but the gate stays closed until the control steers half its tail, which is close to the settled swing. When EN falls, VLD is pulled low and OA high at once, so the last pulse on OUT may be short (review BR-5). If the oscillation stops while EN stays high, the control lets go of its tail, VAL falls and XMLR clears the gate, so OUT goes low.

Figures
-------

eggtimer amplitude runs the kicked transient of doc/amplitude.rst with OUT loaded by 50 fF, and eggtimer/outpin.py measures OUT over the same settled window of 300 cycles. The levels are the least high and the greatest low level of any period, the duty cycle and the edge times are taken at 50 %, 10 % and 90 % of VDD, and every resonator period in the window must hold exactly one rising and one falling OUT edge. The first edge is judged against the swing of XO over the resonator period before it, and the enable-to-valid delay runs from the EN edge to the first rising OUT edge after which every period of the run lies within 1 % of the resonator period. The buffer current is the mean VDD current over the last 100 ns, which also holds the static current of the enable inverter and the start pulse logic. ngspice measures the mean OUT level, one rising and one falling edge 20 periods before the end, the first OUT edge and the VDD current its own way, and a disagreement fails the run.

The table was printed by eggtimer amplitude at the 12 corners for the design at commit bfd06d9, at schematic level with V_DD1 = VDD = 1.2 V. Every corner meets every target.

.. list-table::
   :header-rows: 1

   * - figure
     - target
     - typical
     - worst corner
   * - high level
     - at least 1.08 V (0.9 VDD)
     - 1.2205 V
     - 1.214 V at ff_wcs_hot
   * - low level
     - at most 120 mV (0.1 VDD)
     - -14.0 mV
     - -9.4 mV at ff_wcs_hot
   * - duty cycle
     - 45 % to 55 %
     - 50.24 % to 50.26 %
     - 47.39 % at ff_wcs_cold, 52.78 % at ss_bcs_cold
   * - rise time
     - at most 140 ps
     - 93.2 ps
     - 118.2 ps at ss_wcs_hot
   * - fall time
     - at most 140 ps
     - 84.8 ps
     - 109.1 ps at ss_wcs_hot
   * - OUT edges per resonator period
     - one each way
     - one each way in all 299 periods
     - one each way at every corner
   * - XO swing at the first OUT edge
     - at least 100 mVpp
     - 611.2 mVpp
     - 506.8 mVpp at ss_wcs_hot
   * - buffer current from VDD
     - at most 0.3 mA
     - 0.137 mA
     - 0.157 mA at ff_wcs_hot
   * - power-down current at 27 C
     - at most 200 nA
     - 6.28 nA
     - 28.6 nA at ff_wcs_cold
   * - enable-to-valid delay
     - none
     - 1.081 us
     - 1.337 us at ss_wcs_hot

OUT counts 1050.45 MHz to 1050.57 MHz over the window at the 12 corners, the frequency of XO. The first rising edge after EN is the valid edge at every corner, so the delay is set by the growth of the oscillation to the control's threshold and not by the buffer. The model of the hand-over views takes its enable-to-valid delay from these figures until the start-up testbench gives them after extraction.

eggtimer amplitude also runs a stop case at ss_wcs_cold in mismatch sample 3, where the review found OUT held high: the same transient with R_M raised a thousandfold from 1.7 us, which stops the oscillation with EN high. OUT must be at most 0.1 VDD from 100 ns after XO has fallen below 100 mVpp to the end of the run. For the design at commit bfd06d9, XO fell below 100 mVpp 4.8 ns after the damping in that sample, the last OUT edge came 19.0 ns after it, and OUT stayed at 0 mV to the end of the run (20.4 ns and 0 mV at the nominal corner). ngspice's own measure of the last OUT edge must agree with the waveform's within 0.01 %.

Load on XO
----------

XCO in series with the first inverter's input loads XO with a capacitance and a conductance, and the self-biased inverter with its transmission gate gives that conductance a negative real part at 1.05 GHz. eggtimer bench buffer runs the zin testbench at the 12 corners on the core and on a copy with every device reached from OUT left out, and the design allows the buffer to cost at most 0.1 of gain margin. With the gate at 2 um the buffer cost 0.095 at ff_bcs_cold. With 4 um it costs at most 0.010 (ss_wcs_cold) and adds up to 0.065 at the fast corners. doc/design_review.rst, Review of the output buffer, gives the table, and doc/small_signal.rst how eggtimer analyse models the buffer's input.

What is not covered
-------------------

The figures are at schematic level. The start-up testbench, which will measure OUT after extraction from a thermal-level start, is not built yet, so none of them is a sign-off goal, and signoff/pending lists each. MOS mismatch was run at the two corners where the duty cycle lies furthest from 50 %, 10 samples each (eggtimer amplitude --samples 10 --sample-corners ss_bcs_cold,ff_wcs_cold at commit 1a03f4c). Every OUT target holds in all 20 samples. The duty cycle spans 50.23 % to 54.10 % at ss_bcs_cold, with a mean of 52.31 % and a standard deviation of 1.38 %, and 46.94 % to 48.29 % at ff_wcs_cold (0.37 %). At ss_bcs_cold the 55 % limit therefore lies only about two standard deviations from the mean. The second inverter's offset is not what spreads it: a copy with that inverter at twice the width (1.8 um and 1 um in two fingers) gave 49.31 % to 54.47 % over the same seeds, with a standard deviation of 1.36 %. The XO swing at the first OUT edge was at least 513.1 mVpp and the enable-to-valid delay 1.022 us to 1.214 us over the samples. With the design at commit bfd06d9, 10 samples each at fs_cold and typical (the same command with those corners) also meet every OUT target: the duty cycle spans 47.31 % to 49.45 % at fs_cold (standard deviation 0.59 %) and 49.59 % to 51.43 % at typical (0.49 %). The other corners were not sampled.
