Design review
=============

The plan was reviewed before design work by working concrete failing cases through it. The table keeps each finding with its severity, the fix that was built, and the bench that covers it. Findings P1 to P10 come from the first review of the plan, S1 to S3 from a second reading of the plan and the specification, P11 to P15 from the review of the plan's layout, model, logic and flow and of the built neuron's firing across full scale, and P16 to P20 from the review of the whole neuron drawn, the threshold drive, the CI budget and the bank. Each bench named here is a ``[[bench]]`` of ``signoff/hutin.toml`` unless the row names ``signoff/core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The integrator lags its ramp by tau + Cf/gm, so a comparator that decides as the column current stops sees an output up to 13% short, and fires wrongly 30 mV from a +0.3 V threshold.
     - serious
     - The strobe rises on the falling clock edge in tick 7, 2.5 ns after the word lines stop. The OTA is sized for gm of 1.8 mS per input device at ss_hot (1.83 mS in an operating-point run). In the CI run of commit 5229e29 the loop bench's crossover at ss_hot is 167 MHz, which gives tau of 0.95 ns.
     - ``flip`` searches at -0.55, -0.3, 0, +0.3 and +0.55 V, each after two running frames, and prints the output at the strobe, as clkc rises and at the end of tick 7. Its charge arrives as a packet 5 ns into integration, so only the ``neuron`` bench's frames carry the ramp's lag. ``neuron`` runs +0.45 V thresholds against five and eight cells at every corner, and places the case of charges 30 mV either side of +0.45 V (six cells 30 mV below, seven 30 mV above) from a first pass's measured outputs, so that it holds at ss_hot too. It gave 0 wrong fires at every corner in the CI run of commit b0b8329.
   * - P2
     - AC benches sit at a wrong operating point, because gmin alone holds vcmfb and the common-mode loop is open at DC.
     - serious
     - ``loop`` and ``cmloop`` close their DC loops through 1 GH inductors (vcmfb from v(vbn) + (vout_cm - vocm), differential feedback with a 0.5 V level shift) and stop with an ngspice error when the output common mode or colp is more than 10 mV off.
     - ``loop`` and ``cmloop`` print op_vocm_error_mv and op_colp_error_mv at every corner.
   * - P3
     - Output-plate switches passing 0.9 V have no overdrive at ss_cold, so a full-scale output survives the reset.
     - serious
     - The output-plate transmission gate is pfet_01v8_lvt with its well on vocm (0.33 V of overdrive at ss_cold) beside nfet_01v8_lvt. The CMFB switches at vocm are built the same way.
     - ``neuron`` prints reset_residue_mv, the output at the end of the reset after the full-scale frame, at every corner, and frame 2 is the zero-charge frame with a +30 mV threshold that follows it.
   * - P4
     - The threshold-error budget omits the sinks' and top sources' offsets and the gm Ron term of the output-plate switches.
     - serious
     - The OTA term is budgeted as sigma_OTA (1/beta + gm Ron). Sinks are 50 um2 on vbn plus 50 um2 on vcmfb and top sources 128 um2, the input pair 48 um2 each. The comparator's preamplifier pair and loads are 16 um2 each and its StrongARM pair 8 um2, against the kit's 5.46 mV um for nfet_01v8_lvt, and the sampling capacitors pass 0.81 of the output to them.
     - ``mismatch`` prints per sample the OTA offset, the output at the strobe with no charge, the comparator offset and threshold_error_mv.
   * - P5
     - A gap between the output and threshold common modes moves the two-pair comparator's flip by vth delta/Vov.
     - serious
     - The comparator now subtracts the threshold on its sampling capacitors and always decides near zero, so a common-mode gap moves its flip only through mismatch (the model bench's comparator coefficient fell from -2.6 to about 0.01 /V). vbn comes from a replica of the OTA's sink and cascode branch, fed through the same vbp and vbpc devices as a top source. Half the sinks sit on vcmfb and C1 and C2 are 240 fF each. The gap's growth with the column's current was traced to the tail and to the CMFB's output-side switches and mended (doc/failures.md).
     - ``loop`` prints the static common-mode gap, ``neuron`` the gap at every strobe, and ``mismatch`` runs at a +0.57 V threshold where the term is large (S1). ``make review`` runs ``flip_cm``, the flip search at +0.3 V at tt with the threshold common mode moved by -5, 0 and +5 mV. With the two-pair comparator (commit c76b3bd) it gave -6.17, -2.82 and +0.67 mV, 0.68 mV of flip for each mV of gap. With the sampling comparator (commit c3ec988, whose circuits are those of e3c6fb1) it gave +0.87, +0.84 and +0.87 mV, under 0.03 mV for 5 mV of gap either way. The case of plus and minus 0.57 V at ss_cold with a gap has not been run on the sampling comparator.
   * - P6
     - vcmfb has no DC path and no defined start.
     - serious
     - A start switch with a half-size dummy joins vcmfb to vbn while init is high, and the sequencer holds the integrator in reset while rst_n is low.
     - ``startup`` ramps the supply and reports the time to right fire bits with the common mode within 50 mV at every strobe. ``make review`` runs ``vcmfb_start``, the neuron with vcmfb started at 0 V and at vdd. On commit 55abf88, whose circuits are those of e3c6fb1, the output common mode started at 0 V came within 2 mV of its settled value after 5 frames at tt and at ss_cold, and started at vdd after 0 frames at tt and 1 at ss_cold.
   * - P7
     - The column cannot deliver the settle bench's 0.4 pC packet.
     - moderate
     - The column bench has a 200 uA packet cell per side behind a switch driven by a transistor inverter, on the line side of the cell so that no charge follows the pulse.
     - ``settle`` prints the delivered differential charge and the lowest colp.
   * - P8
     - The unity-gain frequency depends on where the bench ties Cf.
     - moderate
     - ugf_mhz is f_c/beta from one deck, with the real integrator, column and comparator load.
     - ``loop`` prints f_c_mhz, beta and ugf_mhz.
   * - P9
     - The CPU budget of the benches does not close.
     - moderate
     - ``mismatch`` and ``flip`` run the analog blocks without the sequencer, whose gates play no part in the flip, with the phases block driven by bench sources with real edges, and place each trial by a secant step on the measured output. ``flip`` runs at tt only.
     - The README lists each bench's CPU time at tt.
   * - P10
     - The word lines can turn on before the input plates are released.
     - moderate
     - The phases block makes integ as NOR(not integ, rsti), so the word lines rise only after rsti has fallen.
     - ``neuron`` prints wordline_delay_ns at every corner, which must be positive.
   * - S1
     - The mismatch row at a zero threshold hides the common-mode term, which at 0.6 V and a 6 mV gap moves the threshold by 9 mV.
     - serious
     - ``mismatch`` searches the flip at +0.57 V, the largest threshold used in the plan's design checks, and prints the signed error. The replica shares finger width and feed with the devices it copies, and its area was raised to 40 um2 (NMOS) and 102 um2 (PMOS) because it set most of the spread.
     - ``mismatch`` with 30 samples at tt.
   * - S2
     - Settling, unity-gain frequency and loop phase margin bind on the extracted layout, but their only rows judge schematics.
     - serious
     - All six analog cells are drawn, one script each under layout/. signoff/core.toml holds their DRC, LVS, extraction and the settling row on the extracted cells at every corner, and signoff/hutin.toml gives every cell its layout, so every bench simulates their extracted netlists.
     - ``signoff run signoff/core.toml`` and ``signoff run signoff/hutin.toml`` in CI.
   * - S3
     - The bias block and the port table give opposite directions for iref.
     - moderate
     - One direction is used everywhere: 10 uA is drawn out of the iref pin by the bench's sink, into the reference diode XMR.
     - Every bench uses ``Iref iref 0 10u``, and the README's port table says the same.
   * - P11
     - The flip bench referred the flip charge to the output through the slope of its bracket and printed 6.0 to 9.6 mV, while the output at the strobe lay 15.5 mV beyond +0.3 V and 36 mV beyond +0.55 V at the flip. The comparator's kickback, which grows with each input's gate drive and divides differently between the outputs and the threshold pins, magnified every threshold.
     - serious
     - flip_error_mv is now the differential output at the strobe at the flip less the threshold, searched across full scale in running frames, with the flip charge over the measured Cf printed beside it. Gate dummies first gave the kicked charge back, which held only for one threshold driver (P19). The comparator now subtracts the threshold on sampling capacitors ahead of a preamplifier, so it decides near zero and the kick falls equally on both sides (doc/failures.md).
     - ``flip`` at tt, ``neuron`` with thresholds 25 to 30 mV from their outputs near full scale at every corner.
   * - P12
     - cmloop sets its operating point without the CMFB, so it cannot catch a slip in the CMFB's wiring.
     - serious
     - The CMFB fault, vocm and vbn exchanged on the p1 refresh switches in the schematic and the layout script alike, is aimed at output_cm_error_mv, whose neuron bench runs the real switched CMFB.
     - The ``[[fault]]`` cmfb_refresh_swapped in signoff/hutin.toml.
   * - P13
     - One missing contact among the thirty of a drain strip of the input pair is invisible to LVS.
     - moderate
     - The layout fault leaves out the whole contact column of one drain strip that two fingers of XMP1 share, so netgen sees XMP1 short of fingers and an extra net.
     - The ``[[fault]]`` on lvs in signoff/core.toml, with build = "make layout". The patch now targets layout/drawing.py, which holds the transistor rows that every layout script shares.
   * - P14
     - The cmp input to the fire register fails single-cycle timing at the slow corner.
     - moderate
     - flow/constraint.sdc times cmp from the falling clock edge with the strobe-to-cmp delay that benches/cmp_delay.spice measures with the comparator and the phases block extracted (2.749 ns at ss_cold with a 1 mV input, 1.027 ns at ff_hot at full scale, run on commit 9e1a919), and declares a two-cycle setup and one-cycle hold path from cmp to fire, with its reason beside it.
     - ``flow``: setup and hold slack at the slow and fast libraries with a 5% derate (README).
   * - P15
     - A full-scale flip search in running frames overruns the CPU budget as one run.
     - moderate
     - ``flip`` is a command bench that runs each search as its own worker, one ngspice session, thread and folder each, without the sequencer's gates, and places each trial by a secant step on the measured output, so a search takes two to seven trials where bisection took nine.
     - The README's CPU table and the wall time of CI. In the CI run of commit 7d78474 the flip bench took 19 min 34 s of wall time beside the other benches; in the CI run of commit e3c6fb1 it took 5 min 18 s (from its first file to its command log), beside the neuron bench's 9 min 20 s and the mismatch bench's 8 min 36 s.
   * - P16
     - The bank breaks the CI budget: CI took 204 CPU-minutes on commit ed8d307, and a trial bank frame took about 265 CPU-seconds at tt.
     - serious
     - The neuron's benches gave up CPU without a frame, corner, threshold or sample: secant searches in one ngspice session for ``flip`` and ``mismatch``, no sequencer gates in either, reltol 1e-3 where a bench's figures moved by less than a tenth of their margin (``neuron``, ``startup``, ``settle`` and the model bench's transistor neuron), and a start-up run of 0.7 us. The CMFB fault stays on output_cm_error_mv, because neither start-up (whose run cannot show a failing time short of 2 us) nor settling (9.0 ns with the slip) can fail on it.
     - The README's CPU table and the time of the CI run that it names: 139.1 CPU-minutes (8262 s user, 84 s system) and 23 min 56 s of wall time on 8 cores in the CI run of commit e3c6fb1.
   * - P17
     - Bank thresholds placed from the typical cell step fire wrongly at ss and ff, where Cf moves by 11%.
     - serious
     - Part of the bank, not built yet: a one-slice calibration run at each corner places the thresholds between the measured outputs of whole cell counts.
     - ``bank_calibration`` in signoff/pending until the bank bench exists.
   * - P18
     - One vocm source cannot hold sixteen CMFB loops, and one vcmi source ends reset 40 mV low.
     - serious
     - Part of the bank, not built yet. The single neuron's own common mode no longer grows with the column's current (the tail cascode and the CMFB switch mend, doc/failures.md), which leaves the bank only the shared lines to solve.
     - ``bank_references`` in signoff/pending.
   * - P19
     - The gate dummies' kickback cancellation holds only while the threshold pins see the integrator's output impedance: through 100 ohm the flip missed +0.55 V by 27.7 mV.
     - serious
     - The comparator samples the threshold onto two 0.4 pF capacitors through reset and integration and disconnects its pins at the decision, and a preamplifier shields the capacitors from the StrongARM's kick.
     - ``flip`` searches plus and minus 0.55 V through 100 ohm and 5 kohm besides its five thresholds through 1 kohm, and flip_error_mv is the worst of all nine. With sixteen comparators on one line the bank's part is ``bank_threshold_line`` in signoff/pending.
   * - P20
     - vbp also drives each OTA's tail, so sixteen OTAs put 45 to 65 pF on it and the bank starts in 4 to 6 us.
     - moderate
     - Part of the bank, not built yet. The tail's new cascode adds 228 um of gate on vbpc to each OTA, which the count of every line's gate load must include.
     - ``bank_bias`` in signoff/pending until bank_startup runs.
