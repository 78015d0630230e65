PONAR plan review
=================

The plan was reviewed before any sizing by working concrete cases through it at the worst corner, with the kit's models and the plan's own numbers. Each case below is kept with its fix and with the run that now shows the fix holds. "signoff run" is ``signoff run signoff/ponar.toml``, which simulates every row at the five corners and the mismatch samples. Figures in the first two tables are from that run on the schematic at the first landing, and have moved since with the changes recorded in the design notes. Figures in the third table are from the run with the drawn pass array extracted.

Cases from the first review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both amplifier inputs at 0.6 V. At ss and -40 C a PMOS pair's tail sits near 1.5 V with the full tail current, which leaves no room at 1.6 V input. An NMOS pair leaves its tail nothing.
     - blocks
     - Compare at 0.3 V. The divider taps vout/4, a res_high_po halver brings vref to 0.3 V, and the pair is PMOS at L = 0.25 um with its well on the tail and 0.07 uA per square at 55 uA. The device sheet gives 1.06 V for that pair at ss_cold, so the tail sits near 1.30 V at 10 mA.
     - Device sheet at five corners (``make devices``). Dropout row at ss_cold (131 mV) and function row at every corner in signoff run.
   * - 2
     - Mp in triode at 10 mA with 0.4 V across it on the slow corners, so gmp and Ro collapse.
     - blocks
     - Mp is 200 units of 6/0.18 um (W/L 6667). The device sheet gives a Vds - Vdsat margin of 0.14 V (ss_hot) to 0.21 V (ss_cold) at that density, and the loop bench prints 0.20 V for the assembled regulator at ss_cold and 10 mA.
     - Pass-device table of the device sheet. Loop bench figure ``pass_margin_v`` at 10 mA. Supply-rejection row at every corner.
   * - 3
     - Supply rejection at 1 MHz rests on loop gain alone, and a 7 MHz crossover gives 7 to 15 dB.
     - likely miss
     - CM = 3 pF, b = 0.5, and CF raised to 20 pF so that the feedback factor is already near 1 at 1 MHz. The 10 mA crossover is 12 to 21 MHz over the corners.
     - Supply-rejection row at every corner: 21.5 dB worst (ss_hot). Loop bench prints ``crossover_hz``.
   * - 4
     - The 1 to 10 mA step needs 0.3 to 0.46 V of gate swing while the amplifier can sink only b times its tail, so hand estimates reach 120 to 260 mV at ss_hot.
     - likely miss
     - CM, b, the fixed tail and the Mp unit width were swept together on transistors against undershoot, zero-load phase margin, gain margin, efficiency and rejection (design notes). The adaptive mirror's turn-round runs at 1/10 of the sense current so that the tail follows the load within the step.
     - Undershoot row at every corner: 126 mV worst (ss_hot). The sweep table in the design notes.
   * - 5
     - Zero load: a small CM with RM set on the output pole puts the third pole at the crossover, and the phase margin comes out 39 to 47 degrees.
     - likely miss
     - RM = 50 kohm puts the zero above the zero-load output pole, 10 uA flows through the divider, and the 20 pF CF adds phase lead near the zero-load crossover.
     - Phase-margin and gain-margin rows at iload 0 on every corner: 55.7 degrees worst (ss_hot).
   * - 6
     - The adaptive loop's gain was taken from a formula, and a gain margin read at the first -180 degree crossing misreads a loop whose DC gain is negative.
     - risk
     - The loop bench prints the DC sign of the loop gain and takes the gain margin at the first -180 degree crossing above the crossover. The return-ratio run of the adaptive loop belongs to the model bench.
     - Loop bench (``dc_sign`` is +1 at every corner and load). The model bench is pending.
   * - 7
     - The loop probe cannot be inserted inside ``ponar`` without an ideal source in the IP.
     - likely miss
     - ``ponar_core`` carries fb_div and fb_amp apart, and ``ponar`` ties them.
     - The loop bench instantiates ``ponar_core``, every other bench ``ponar``.
   * - 8
     - An ideal 10 mA sink in the start-up bench drives vout far below ground before Mp conducts, and the dropout sweep has no solution low down.
     - likely miss
     - The start-up load is a resistor of 1.2 V/iload. The dropout sweep ends at 1.25 V, not 1.35 V, because the 2 % point at ss_cold lies at about 1.33 V input. The sweep converges there.
     - Start-up rows at 0 and 10 mA and the dropout row at every corner.
   * - 9
     - Enable high at 0.7 vin leaves the pass-gate pull-up half on at ff_hot.
     - risk
     - Enable is high at vin - 0.2 V, and the pull-up is a 1/1 um PMOS.
     - Function row at ff_hot (0.62 % error, settled windows).
   * - 10
     - The DC window left out finite-gain error across the gate swing.
     - likely miss
     - NMOS cascodes on both output mirrors hold their drains near the diode voltage, which removed about 20 mV of zero-load error. The pair is 200/0.25 um for offset.
     - DC accuracy row (1.1985 to 1.2074 V) and the mismatch row, 30 samples at each corner (1.1741 to 1.2341 V).
   * - 11
     - TA, TM and M5 at long L would put ``casc`` near ground at ss_cold.
     - risk
     - TA, TM and M5 are at L = 0.15 um.
     - Loop bench figures ``casc_v`` and ``tm_gate_v`` at 10 mA: 0.23 V and 0.20 V at ss_cold.
   * - 12
     - CPU time of the whole sign-off run.
     - risk
     - Parallel units of the drawn array are to be merged in extraction.
     - The schematic sign-off run takes about 50 s on 4 cores. The extracted array is pending.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The adaptive-loop gain limit of 0.8 is never checked with a resistive load, which is the load that raises it, so K could turn negative while the sink-load check still passes.
     - risk
     - The model bench extracts K with the current sink and with a resistor of 1.2 V/iload from 0 to 11 mA, and counts every point above 0.8 in ``rh_failures``.
     - Not built yet. The rule stands in the pending list under the Routh-Hurwitz row.
   * - 2
     - The halver loads vref, but neither its resistance nor the source resistance that the reference may have is stated, so a 2 kohm reference would move vout by about 20 mV.
     - risk
     - The pin table gives the halver's resistance (120 kohm, about 102 kohm at the low resistor corner) and a maximum vref source resistance of 200 ohm, which costs at most 0.2 % (2.3 mV at the output). Every bench drives vref through 200 ohm, so the error is inside every accuracy figure.
     - DC accuracy and mismatch rows, all benches.

Cases from the review of the first landing
------------------------------------------

The landed netlists, benches and waveforms were read, and the cases below were run on them with the project's benches and with decks of the same kind. Each case is now covered by a row or a recorded run. The figures in the last column are from ``signoff run signoff/ponar.toml`` on the extracted pass array unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With en low and a 120 ohm load (10 mA), the output stays at 1.198 V on ss_cold. The adaptive tail M8' was never cut, so the sense current of the pass device kept the pair biased, and M3'/M11' sank more from the gate than the 1/1 um pull-up could supply.
     - blocks
     - ``ponar_abl`` has an ``en`` port and a 4/0.5 um PMOS that ties the M8 and M8' gates to vin when en is low. It passes 28 uA at 0.1 V on ss_cold against M7's 10 uA, and leaks 23 pA at vin - 0.2 V on ff_hot.
     - The enable bench (resistive load of 1.2 V/iload, en high, low for 10 us with 100 ns edges, high again) and the project's own row ``enable_off`` at 0.1 and 10 mA on every corner: 13.2 mV worst (ff_hot, 0.1 mA, pass-device leakage into 12 kohm), and 0.0001 mV on ss_cold at 10 mA, where it read 1198 mV before the fix.
   * - 2
     - The crossings of passives against transistors had never been run. At ff_hot with high resistors and capacitors the mismatch row read 1.23592 V against 1.236 V, because the zero-load output sat 6 to 9 mV above 1.2 V.
     - likely miss
     - The zero-load error was taken down at its two causes (flip mirror at L = 2 um, lower cascode bias, design notes failures 11 and 12) and the output spread with it (larger pair, loads and divider units, failure 13). The six crossings run by ``make crossings``.
     - ``make crossings`` (doc/crossings.md): every row met at every crossing, the mismatch row at 1.2291 V worst (ff_hot with high passives, 1.95 V). The same row in the sign-off run: 1.2275 V.
   * - 3
     - The loop bench read Mp's Vdsat through the schematic device path, which breaks once the array is extracted and renumbered.
     - likely miss
     - The loop bench prints the pass device's Vsd, Vsg and Vgd from node voltages. The saturation margin at 1.5 uA per square stays in the device sheet, which simulates the kit's device alone.
     - The loop bench runs on the extracted array in every sign-off run. Device sheet (``make devices``).
   * - 4
     - B ranged from 98.7 to 107.1 over corners and loads, because M4's drain sat 26 to 83 mV above vout, and the efficiency margin was 0.075 % at ff_hot.
     - likely miss
     - Three causes, mended in the circuit (design notes failure 10): M5 was drawn with 10 um fingers against TA's single 1 um finger, so their thresholds differed by the narrow-width effect; at L = 0.15 um the different Vsd of M5 and TA moved their thresholds apart by barrier lowering; M9 runs near triode at ss_cold. M5 is now 40 units and TA 2 units of one 1/0.18 um device, and TM follows TA to L = 0.18 um.
     - The locked row ``sense_ratio`` in ``signoff run signoff/ponar_pass.toml`` on the extracted array: 97.98 (ff_hot, 1 mA) to 103.33 (ff_cold, 10 mA). Efficiency 97.05 % at ff_hot, a margin of 0.05 %.

Cases from the review of the slew-enhancement plan
--------------------------------------------------

The slew-enhancement and drawn-block sections of the plan were reviewed before the path was built. Its first form compared vout with a slow copy of itself. The built path, ``ponar_slew``, takes ref_half against fb_amp in pairs of its own. Figures are from the sign-off run in ``.ci/run`` at commit fd58d30, with the path in place, on the extracted pass array.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A rise detector against a slow copy of vout clamps every intended rise, so the output after en rises at 2.1 us is still at 0.4 to 0.7 V in the zero-load window, and start-up at ss_hot settles after 20 us.
     - blocks
     - Both detectors compare ref_half with fb_amp, so they act on the loop's own error. The rise side acts only above regulation.
     - Function rows at every corner (0.65 % worst, ss_hot), startup_settle (14.6 us worst, ss_cold, 10 mA; 13.3 us at ss_hot), and the enable bench's settling figure.
   * - 14
     - At zero load a stored copy holds the release excursion, and the two sides alternate with a period near 0.7 us.
     - blocks
     - No reference stores an excursion, and the rise side shunts vout until it is back near regulation.
     - step_ringing at 1 and 10 mA on every corner: 3.6 mV worst (ss_hot, 1 mA). release_peak is missed (1.448 V at ss_hot against 1.32 V) and stands in the pending list with its attempts.
   * - 15
     - The idle budget of 150 to 300 nA per output device moves the ff_hot mismatch bound to 1.2425 V, and 150 uA of peak current leaves a 157 mV dip.
     - likely miss
     - Class-B outputs, at most 10 nA at the +3 sigma sample (row ``slew_idle_na``). The peak pull-down reached only about 33 uA, because the detectors' bias is held at a fraction of a microampere.
     - slew_idle_na over 30 samples at every corner (7.17 nA at ff_hot and zero load, mean + 3 sigma, in that run), vout_mismatch and dc rows in the sign-off run. step_zero_dip is missed (674 mV at ss_hot) and stands in the pending list.
   * - 16
     - A sourcing PMOS from vin whose gate rests near vout conducts 12 to 24 uA at ff_hot and 1.95 V.
     - blocks
     - The gate pull-up is a PMOS mirror of a diode on vin, fed in current mode by a class-B NMOS driver, with a 20 nA dead zone.
     - vout_accuracy at ff_hot and ff_cold at both input ends (1.2028 V and 1.1981 V in the sign-off run), line_step_settle at 0 and 10 mA (4.09 us worst). line_step is missed at zero load (144.8 mV) and stands in the pending list.
   * - 17
     - A drawn block's row on its nominal DC figure reads the schematic exactly, so a grouped pair passes LVS and every row.
     - risk
     - Block rows over mismatch samples and tests of the layout scripts.
     - ``ota_offset`` in signoff/ponar_ota.toml and ``abl_ratio`` in signoff/ponar_abl.toml, each over 30 samples at every corner with the block extracted and held at the regulator's operating point (-5.06 to 5.43 mV against +-7 mV; D 0.607 to 1.153 against 0.5 to 1.2). tests/test_layout_ota.py and tests/test_layout_abl.py check centroids, symmetry and end dummies on the written GDS, and the planted slips tests/faults/ota_pair_grouped.patch and tests/faults/abl_m8_grouped.patch, which pass DRC and LVS, make them fail in each block's sign-off run. The wire loads stay in ponar_core.

Cases from the review of the slope-detection path, D = 1 and the protection
---------------------------------------------------------------------------

The plan for the slope-detecting slew path, D = 1, the output discharge and the current limit was reviewed before any of them was built. Case 25 is about sign-off time and is covered now. Cases 21 to 24 come with the parts they guard.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - CI time. Sign-off took 27 min 56 s (137.2 CPU-minutes) at an earlier landing and 2300 s at commit d7e00f4. The step rows at 1.95 V, the protection benches and two more leakage rows over 30 samples, each run like the slew path's idle bench, would bring CI near 40 to 47 minutes.
     - risk
     - The slew path's idle figures came from the quiescent bench's settled transient, one run a load point and sample, while the path was instantiated, and the clamp's and the discharge's leakage will come from it too. Transients end at their settling, the model bench's sweep holds the nets between the blocks for its AC runs, and the drawn blocks' configurations run beside the regulator's. Every new bench is timed at its slowest corner before its row lands (``make times``).
     - CI time and CPU time in the README at each landing: 14 min 31 s and 82.7 CPU-minutes for the clean-clone ``.ci/run`` at commit 04179ff, with the same verdicts and worst figures as before. The bench-time table in the design notes (Sign-off time).
   * - 26
     - After en returns at 0.1 mA the slew path's two sides fire in turn for good.
     - blocks
     - Ten attempts left cycles in mismatch samples, so the path is not instantiated.
     - enable_return, every corner
