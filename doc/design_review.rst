Design review
=============

The plan was reviewed before any circuit was drawn up, by reading and hand calculation, and fixed
where a failing case could be shown. A second reading of the plan and the specification added R11 and
R12. R13 to R16 are the cases that simulation of the first circuit turned up. The cascoded second
stage that mends R13 changed the plan, so it was read once more, from the specification and the
changed plan alone, with its headroom, stability and start-up worked through at the worst corner with
the real loads; that reading added R17 to R21 and found no blocking fault. R22 is the model's miss
against the transistors. A review of the finished design (commit 32fa186) measured the rest: R23 to
R30 are its findings, and R31 the case that the decoupling of the bias nets was tried for. R32 to R36
are the cases met while the bias block, the divider and the top level were drawn (commit a5729cb);
they were found by simulation and by reading the kit's models, not by a separate review. A review of
the signed-off IP (commit 60a982d) ran it off its nominal point, where a production part lives: R37 to
R44 are its findings G1 to G8. The table keeps each case, how bad it is, what was done, and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The 2 x 8 kOhm divider is the only DC load on the output, so the second stage gives at most
       about 30 dB and the old 36 dB budget left the worst corner near 60 dB against the 65 dB row.
     - high
     - Second stage at 400 uA, first stage carries the gain (long-channel load, L 1 um pair).
     - ``gmid/size.py`` prints A1 and A2 with the divider at every corner; ``openloop`` at every
       corner in ``signoff run``.
   * - R2
     - Phase margin terms were mis-added, and the fast corners are the worst because the 2 pF load
       does not scale with the process.
     - medium
     - More gm6 and Cc sized for margin at ff_cold with the output at 0.9 V.
     - ``stability`` prints the margin at outputs of 0.4 V and 0.9 V at every corner.
   * - R3
     - The trimmed-offset budget added to exactly the 1.5 mV row, with the correction drift taken at
       too small a correction.
     - medium
     - 1.3 mV budget; the trim reference mixes PTAT and CTAT currents so the correction tracks gm1.
     - The ``trim`` bench prints ``correction_drift_pct``, ``full_scale_mv`` and ``lsb_mv`` for every
       sample; ``make trim-samples`` (300 samples at tt, ``doc/trim_samples.md``). The drift misses
       its 3 % budget and stands in ``signoff/pending``.
   * - R4
     - The reading Vout/2 - Vin holds the divider's ratio error, which a 0.35 um divider makes
       3.5 mV (1 sigma) and the trim then builds into the amplifier.
     - medium
     - Divider resistors 2.85 um wide.
     - The ``trim`` bench prints ``fb_ratio`` and the trimmed offset at 0.2 V and 0.45 V in.
   * - R5
     - With 0.2 V in at ff_hot the LVT pair's threshold falls faster than the load's, and the pair
       leaves saturation near the 0.4 V output.
     - high
     - Pair n-well tied to vdd; the load runs at a high gm/ID for a low Vgs.
     - ``gmid/size.py`` prints Vsd - Vdsat of the pair and tail in the four cases; ``openloop`` and
       ``settling`` at ff_hot and ss_cold.
   * - R6
     - A model without input capacitance loses the feedback pole and about 10 degrees of margin.
     - high
     - The model has each input's gate capacitances to the tail, its drain and the n-well, read per
       corner from the transistors' admittances (``doc/model.md``).
     - The ``model`` bench in ``signoff run`` runs ``stability`` with the model in place of the core
       and prints both margins: the model's is 0.1 to 1.9 degrees above the transistors' at every
       corner on the extracted core (the state that landed in commit dfad63b).
   * - R7
     - A trimmed offset of -0.2 mV, or a model 8 % fast, meets a lone max only by its sign.
     - medium
     - Rows read magnitudes; signed values are printed under other names.
     - ``tests/test_trim_search.py`` (either sign, and a -1.8 mV residual that must read 1.8 mV).
   * - R8
     - A circuit fault planted in a drawn block's schematic alone never reaches the extraction that
       its row reads.
     - medium
     - Circuit faults patch the bias block's schematic and its layout script alike, so that LVS still
       matches and the extraction carries the slip; the core's fault is in its layout script alone.
     - ``startup_gate_off`` (the injector's gate on vss) must fail ``powerup``; the layout fault
       patches ``layout/wurtrim_core.tcl`` and must fail LVS; ``bias_resistor_parallel`` (the beta
       multiplier's five resistor segments strapped in parallel) must fail ``supply_current`` (and,
       as ``bias_resistor_parallel_window``, ``bias_current``), and moves the model's tail and
       second-stage currents.
   * - R9
     - Noise at ss_hot is about 16 nV/rtHz against the 15 nV/rtHz stretch row.
     - low
     - None beyond the sizing; it is a stretch row, reported as it falls.
     - ``noise`` at every corner in ``signoff run``.
   * - R10
     - On the rising step at ff_cold the second-stage source runs out of current and M6 cuts off.
     - low
     - 400 uA second stage, with the divider's current counted inside it.
     - ``settling`` at ff_cold in ``signoff run`` (its overshoot and undershoot are printed). The
       probe of M6's current was dropped, because extraction renumbers the devices.
   * - R11
     - An open-loop gain taken from closed-loop DC points counts the common-mode shift of the
       offset as gain, so a true 62 dB can print 66 dB, and a slope over the range hides the low
       gain at 0.2 V in.
     - high
     - The input is held and the gain is the loop gain at Tian's probe at 1 Hz over the feedback
       factor, at outputs of 0.4, 0.65 and 0.9 V; the lowest is printed.
     - ``openloop`` prints the three gains and the lowest as ``dc_gain_db``.
   * - R12
     - A power-up time taken on v(vbp) can pass while the mirrored currents are still 16 % off,
       and leaves the trim reference untimed.
     - medium
     - The bench times replicas of the mirrors on vbp and vbt and prints the later moment after
       which both currents stay within 2 % of their final values.
     - ``powerup`` prints ``t_vbp_us``, ``t_vbt_us`` and ``t_bias_us``.
   * - R13
     - At ff, 105 C and 1.62 V with 0.2 V in, the first circuit gave 47.7 dB of gain, with n2 40 to
       50 mV above n1, because the pair ran out of Vsd over a regular-threshold mirror.
     - high
     - LVT mirror at gm/ID 20 and an LVT second stage at the mirror's Vgs, so n2 is level with n1,
       with a cascode that gives back the output resistance (``doc/notes/dc_gain_hot_corners.md``,
       attempt 4).
     - The project's row ``dc_gain_hot_low_supply`` (ff_hot at 1.62 V) and ``dc_gain`` at every
       corner in ``signoff run``; ``make size`` prints the pair's headroom at that crossing.
   * - R14
     - 56.8 degrees of phase margin at ff_hot on the schematic left 1.8 degrees for the capacitance
       that extraction adds at n2 and out, where M6 alone is 400 um wide.
     - high
     - Narrower LVT M6 at L 0.5 with a cascode, and Rz for phase lead at ff_hot. No run showed
       62 degrees at every corner and crossing: the least is 61.9 degrees, at ff_hot and at ff_hot with
       1.62 V, with the blocks extracted (runs below).
     - ``phase_margin`` in ``signoff run signoff/wurtrim.toml`` (61.9 degrees at ff_hot, blocks
       extracted, commit a5729cb), ``core_phase_margin`` in ``signoff/wurtrim_core.toml`` (62.1
       degrees, commit a5729cb), and ``make crossings`` (61.9 degrees at ff_hot_1v62, commit e3f0be1).
   * - R15
     - The trim correction drifted 7.9 % over temperature against its 3 % budget, and the trimmed
       offset reached 1.10 mV of the 1.5 mV row.
     - medium
     - PTAT and CTAT mix of the trim reference re-tuned for the new pair (XMSP w 3.65, XMSC w 5.55).
     - ``trim`` prints ``correction_drift_pct`` for every sample; ``make trim-samples`` (300 samples
       at tt, ``doc/trim_samples.md``).
   * - R16
     - The crossings of process, supply, temperature and passives had not been run, and the gain
       case of R13 is one of them.
     - medium
     - Six crossings run once for each block's shortest benches.
     - ``make crossings`` (``doc/crossings.md``).
   * - R17
     - The sizing tables had no nfet_01v8_lvt, so the new mirror and second stage could not be read
       from them.
     - low
     - ``gmid/sweep.py`` sweeps nfet_01v8_lvt and pfet_01v8 as well.
     - ``make size`` (``doc/sizing.md``).
   * - R18
     - The cascode node sits at only 0.12 to 0.21 V over the corners, and M6's current runs from
       210 to 510 uA, so M6 is the device nearest its edge at ss_cold.
     - low
     - The cascode's gate was a replica over a res_high_po resistor, which gave M6 84 mV or more but
       took the margin from M8 at the hot corners; since R25 it is a replica over a self-cascode
       device, and M6 keeps 69 mV or more at 0.4 V out.
     - ``make size`` prints M6's and M8's headroom at both ends of the output range at every corner.
   * - R19
     - On the falling step the cascode M8 keeps about 60 mV of margin, which 0.3 pF more at n2 and
       out cuts by about 8 mV.
     - low
     - None at first: the step still settled well inside the row. R25 raised M8's margin at 0.4 V out
       to 93 mV at ff_hot.
     - ``settling`` on the extracted core in ``signoff run`` (``undershoot_mv``).
   * - R20
     - With the cascode, settling at ss_cold with 1.62 V rises to about 66 ns of the 80 ns row.
     - low
     - None beyond the sizing; the margin is 14 ns.
     - ``settle`` at ss_cold in ``signoff run`` (66.2 ns on the extracted core, commit e39ba5a);
       ``make crossings``.
   * - R21
     - The LVT mirror adds noise, about 19 nV/rtHz at tt against the 15 nV/rtHz stretch row.
     - low
     - None; it is a stretch row, reported as it falls.
     - ``noise`` at every corner in ``signoff run``.
   * - R22
     - The model's settling time missed the transistors' by 16.7 % at ff_cold (short, falling edge)
       and 30.9 % at ff_hot (long, falling edge): a model of a few poles follows the loop but not each
       stage's recovery after the slew.
     - medium
     - The model is the core drawn as it is built, with every value read from its nets' admittances
       and its stages' DC sweeps at the operating point (``doc/model.md``, attempts 5 to 8 in
       ``doc/notes/model_settling.md``); 8.6 % at worst (ff_hot, rising), on the state that landed in commit dfad63b.
     - ``model_settling`` at every corner in ``signoff run`` (the ``model`` bench);
       ``tests/test_model_stages.py``; ``make model-example`` on the committed cards.
   * - R23
     - The core's own row fed the core from ideal 10 uA and 2 uA currents and two ideal 8 kOhm
       resistors, while the bias gives 6.9 uA at ss_cold and 14.0 uA at ff_hot and the divider moves
       with the resistor corner: the row read a loop that never occurs.
     - medium
     - The core's configuration lists the drawn bias block and divider beside the drawn core, and its
       row runs the stability bench on the three extractions.
     - ``core_phase_margin`` in ``signoff run signoff/wurtrim_core.toml``.
   * - R24
     - The power-up bench passed any final bias current above 1 uA, so a high-current third state of
       the beta multiplier would pass.
     - medium
     - The project's rows ``bias_current`` (5.5 to 17 uA) and ``trim_reference_current`` (0.15 to
       0.29 uA) hold the currents that the bench prints to windows set by analysis.
     - Both rows at every corner in ``signoff run``; the fault ``bias_resistor_parallel_window``
       (75.4 uA at tt) must fail ``bias_current``.
   * - R25
     - The cascode XM8 kept only 67 mV above its Vdsat at ff_hot with 0.4 V out, because its gate
       followed the PTAT current over a resistor while XM6 had margin to spare.
     - medium
     - A self-cascode (XM10 over XM11) in place of the resistor sets the cascode node a few kT/q
       above ground, so that it follows XM6's Vdsat; XM8 keeps 93 mV at ff_hot and XM6 69 mV or more
       (``doc/notes/cascode_bias.md``). The gain at the crossing did not rise (67.5 dB): XM6's own
       output resistance fell as its margin shrank, and the stage's is far above the divider's
       16 kOhm either way.
     - ``make size`` prints XM6's and XM8's margins at both ends of the output range at every corner;
       ``dc_gain`` and ``dc_gain_hot_low_supply`` in ``signoff run``.
   * - R26
     - The mirror load was drawn D A B A B A B A B D, interdigitated but not a common centroid, while
       its gm is 1.4 to 1.5 times gm1, so its gradients reach the input amplified.
     - low
     - Drawn D A B B A A B B A D, a common centroid in one row.
     - DRC and LVS in ``signoff run signoff/wurtrim_core.toml``; the layout picture.
   * - R27
     - The pair was drawn as 16 fingers of 8.75 um while the schematic said nf=14, so the schematic's
       junction areas were not the layout's.
     - low
     - The schematic takes nf=16 with its junction areas; 14 fingers can't be split into the four
       equal pieces of the common centroid.
     - LVS in ``signoff run signoff/wurtrim_core.toml`` (widths and lengths); ``make size`` prints the
       device line.
   * - R28
     - The PSRR bench read the supply's gain to the output at a closed-loop gain of 2, which is not
       the figure that op-amp datasheets give.
     - low
     - ``psrr_1mhz_db`` is the signal gain over the supply gain, input-referred, and
       ``psrr_output_1mhz_db`` the output-referred figure beside it.
     - The stretch row ``psrr`` in ``signoff run``; ``tests/test_psrr_bench.py``.
   * - R29
     - ``make trim NETLIST=netlist/wurtrim.spice`` failed with an unknown subcircuit, and a failed trim
       left the previous ``trim_result.txt`` to be read.
     - medium
     - The top level ``netlist/wurtrim.spice`` now includes its blocks, so it trims as it is. A
       netlist without the blocks is refused with their names, and a previous result is removed
       before the procedure starts.
     - ``tests/test_trim_netlist.py``.
   * - R30
     - ``wurtrim/kit.py`` fell back to a fixed kit path when ``PDK_ROOT`` was unset.
     - low
     - It refuses with an error that names the variable.
     - ``tests/test_kit.py``.
   * - R31
     - The falling step at ff_hot undershoots by 29 mV, about half of it through the cascode gate vcn
       (11.8 kOhm) and some through vbp, which the output's swing kicks.
     - low
     - None: a capacitor on vcn (1.8 pF) or on vbp (3.2 pF) shrinks the kick but stretches its
       recovery into the settling tail, and costs up to 21 ns at the fast corners
       (``doc/notes/bias_net_decoupling.md``).
     - ``settling`` at ff_hot in ``signoff run`` prints ``undershoot_mv``.
   * - R32
     - Each res_high_po segment carries its own head resistance, so a resistor drawn as N equal
       segments of a total length equal to the schematic's one piece runs high (by about 2 % for XRC
       in ten segments).
     - medium
     - The segment lengths were chosen so that each resistor keeps its value at tt: XRB 5 x 8.99 um
       (5836 Ohm against 5838), XRC 10 x 29.13 um (299.5 kOhm), the divider 4 x 16.3 um a side
       (7.999 kOhm), and the schematics list every segment.
     - ``bias_current`` at every corner in ``signoff run signoff/wurtrim_bias.toml`` and
       ``signoff/wurtrim.toml``; LVS of each block.
   * - R33
     - The divider's ratio error delta is a gain error, so the trim cancels it only at 0.325 V in and
       leaves delta x 62.5 mV at the ends of the input range, a term that the plan's residual budget
       did not carry. The kit's Pelgrom figure predicts delta of 1.04 % at 3 sigma.
     - medium
     - Each resistor is four units interleaved with the other's (D A B B A B A A B D), and the
       project's row ``divider_ratio`` holds the mean plus three standard deviations of |delta| under
       1.2 %, which keeps the term under 0.75 mV, half of the trimmed-offset row.
     - ``divider_ratio`` in ``signoff run signoff/wurtrim_divider.toml`` (0.61 %); the trimmed offset
       at 0.2 V and 0.45 V in the trim row of ``signoff/wurtrim.toml``.
   * - R34
     - Nothing judged the wiring between the blocks: every row read the three blocks wired by the top
       netlist, with no strap of the top level in it.
     - medium
     - The whole IP is drawn (``layout/wurtrim.tcl``) and extracted flat, and the settling row is held
       on that extraction at every corner.
     - ``settle_whole`` in ``signoff run signoff/wurtrim_top.toml`` (66.6 ns at ss_cold, against
       66.8 ns with the blocks extracted apart).
   * - R35
     - A planted circuit fault in the bias block's schematic alone no longer reaches the rows once the
       bias block is drawn, and its resistor's width and length can't be swapped in a layout, since
       the kit's generator draws res_high_po only at fixed widths.
     - medium
     - Both circuit faults patch the schematic and the layout script alike, and the resistor fault is
       now its five segments strapped in parallel (see R8).
     - The faults check of ``signoff run signoff/wurtrim.toml``.
   * - R36
     - A LEF written by Magic from a GDS read back in has no direction or use on its pins, so a
       digital flow would take vdd and vss for signals (seen on the core's GDS).
     - low
     - Magic writes the LEF from the drawn cell in the same run as its GDS, with each pin's direction
       and use set on its port.
     - ``lef`` in ``signoff run signoff/wurtrim_top.toml``; ``tests/test_pins.py`` for the pin table
       that the datasheet prints from it.
   * - R37 (G1)
     - Settling held only at trim code 0. At ss_cold the DAC's full scale into n2 takes 5.8 uA of the
       33 uA that slews Cc and shifts the pair off its balance: 77.7 ns against 66.8 ns, 2.3 ns from the
       80 ns row.
     - high
     - The loop retuned with the divider's lead Cf, a lower Rz and vbp held by the core's own diode,
       so that both full-scale codes settle like code 0; adding the DAC's current to the tail was tried
       and not kept, since it costs 11 % of the trim range (``doc/notes/trim_code_settling.md``).
     - The project's row ``settle_trim_full_scale`` (``benches/settling_trim.sp``, both signs at
       magnitude 31, input moved by each code's offset) at every corner in ``signoff run``.
   * - R38 (G2)
     - Overload recovery: after the input is held at 0.9 V, the output took 165 ns at ss_cold to come
       back within 0.5 mV, with vbp kicked 34 mV and creeping back for 150 ns.
     - medium
     - vbp is now the core's own 40 uA diode, and a clamp XM13 keeps n2 off vss during the overload; a
       stiffer vcn did not help. The row is still missed after those three attempts, because Cc was
       raised for the model's row (``doc/notes/overload_recovery.md``); it stands in
       ``signoff/pending`` with its best figure.
     - The project's row ``overload_recovery`` (``benches/overload.sp``) at every corner in
       ``signoff run``.
   * - R39 (G3)
     - The bias block's Vsg/R loop (XMA, XMB, XRC) had no compensation and no bench: 47.5 deg at
       ff_hot.
     - medium
     - 0.1 pF MIM from dc to vdd makes dc's pole dominant (``doc/notes/bias_loop.md``); a metal1 link
       RLINK gives Tian's probe a place to cut the loop in the extracted block.
     - The project's row ``bias_loop_phase_margin`` (``benches/bias_loop.sp``) at every corner in
       ``signoff run signoff/wurtrim_bias.toml``; ``powerup`` at every corner in both runs.
   * - R40 (G4)
     - The gain margin was never printed: 8.4 dB at ff_hot with 0.9 V out. More current in the output
       stage hardly moved it (0.3 dB for 150 uA).
     - low
     - The stability bench prints ``gain_margin_db``; the divider's lead Cf and Rz at 8 um give about
       11 dB (``doc/notes/loop_margins.md``).
     - The project's row ``gain_margin`` at every corner in ``signoff run``; the bench's test on three
       equal poles (``tests/test_margin_benches.py``).
   * - R41 (G5)
     - The output stage's current passed single via cuts, 116 % of the kit's limit at ff_hot.
     - high
     - Via arrays of six cuts on the output, cascode and supply paths, sized against the kit's limits
       derated to 105 C, and via stacks of 16 or more cuts on the top level's supply.
     - The tables in ``doc/notes/layout_currents.md`` and ``doc/notes/top_level_drawing.md`` (each
       strap's current at ff_hot, cuts and limit); DRC and LVS of every block.
   * - R42 (G6)
     - The LEF obstructed only each layer's own shapes, leaving met4 and met5 open over Cc and the bias
       and divider, where a minimum met5 wire moved the settled output by 13 mV.
     - high
     - Obstructions on met1 to met5 over the whole outline, pins excepted, and met4 vdd and vss straps
       across the cell for the chip's grid; the datasheet states the keep-out.
     - ``lef`` in ``signoff run signoff/wurtrim_top.toml``; ``tests/test_pins.py`` holds the written
       LEF to full cover on every metal.
   * - R43 (G7)
     - ``make test`` failed after ``make`` on a fresh clone (no compiled model), and the tester never
       rejected a part: 25 mV of offset and an open divider leg both exited 0.
     - high
     - ``make test`` builds the model and the LEF first; the tester gives a verdict and exits 3 on a
       reject: a trimmed reading beyond what the drift leaves of 1.5 mV, a full-scale code, a feedback
       ratio off 0.5 by more than 0.6 %. The bias-resistor fault is also held to ``model_settling``,
       which it moves past 15 % at four corners; the bench refuses the faulty circuit at ff_hot, so
       that entry stands in ``signoff/pending``.
     - ``tests/test_trim_search.py`` and ``tests/test_trim_netlist.py`` (each reject and a pass); the
       faults check of ``signoff run``; CI's ``make test`` on a fresh clone.
   * - R44 (G8)
     - More tail current does not shorten the slow trim code, since the DAC's full scale is a fixed
       share of the tail.
     - medium
     - The lever taken was the loop's speed and a stiff vbp, not the tail (R37).
     - As R37.

