Design review
=============

The plan was reviewed before design work by working concrete failing cases through it. The table keeps each finding with its severity, the fix that was built, and the bench that covers it. Findings P1 to P10 come from the first review of the plan, and S1 to S3 from a second reading of the plan and the specification. Each bench named here is a ``[[bench]]`` of ``signoff/hutin.toml``.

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
     - ``flip`` prints the output at the strobe and at the end of tick 7 for each trial at -0.3, 0 and +0.3 V. ``neuron`` runs +0.45 V thresholds against five and eight cells at every corner, with 60 mV or more of margin. The case of charges 30 mV either side of +0.45 V at ss_hot has not been run, because a column cell moves the output by about 70 mV and that step changes by 11% over the corners, so no fixed threshold keeps six or seven cells 30 mV away at every corner.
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
     - The OTA term is budgeted as sigma_OTA (1/beta + gm Ron). Sinks are 50 um2 on vbn plus 50 um2 on vcmfb and top sources 128 um2, the input pair 48 um2 each. The comparator pairs are 18 um2 each, against the kit's 5.46 mV um for nfet_01v8_lvt.
     - ``mismatch`` prints per sample the OTA offset, the output at the strobe with no charge, the comparator offset and threshold_error_mv.
   * - P5
     - A gap between the output and threshold common modes moves the two-pair comparator's flip by vth delta/Vov.
     - serious
     - The comparator pairs are nfet_01v8_lvt. vbn comes from a replica of the OTA's sink and cascode branch, fed through the same vbp and vbpc devices as a top source, so that the static gap is ratio-limited (2.5 mV or less at every corner in the loop bench). Half the sinks sit on vcmfb and C1 and C2 are 240 fF each.
     - ``loop`` prints the static common-mode gap, ``neuron`` the gap at every strobe, and ``mismatch`` runs at a +0.57 V threshold where the term is large (S1). The threshold common mode moved by plus and minus 5 mV at +0.3 V (tt) and at plus and minus 0.57 V (ss_cold) was run on the comparator alone with scripts/comparator_flip.py, outside CI, and not yet in the flip bench.
   * - P6
     - vcmfb has no DC path and no defined start.
     - serious
     - A start switch with a half-size dummy joins vcmfb to vbn while init is high, and the sequencer holds the integrator in reset while rst_n is low.
     - ``startup`` ramps the supply and reports the time to right fire bits with the common mode within 50 mV at every strobe. The neuron bench with vcmfb started at 0 V and at vdd has not been run.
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
     - ``mismatch`` runs the blocks without the sequencer, one frame a trial, and ``flip`` runs the whole neuron one frame a trial at tt only.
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
     - Not built yet. The OTA with its CMFB will get a configuration of kind analog that holds settle and loop on the extracted netlist at every corner, with vcmfb as a pin of the cell.
     - Listed in signoff/pending under ota_cmfb_layout and ota_cmfb_analog_configuration.
   * - S3
     - The bias block and the port table give opposite directions for iref.
     - moderate
     - One direction is used everywhere: 10 uA is drawn out of the iref pin by the bench's sink, into the reference diode XMR.
     - Every bench uses ``Iref iref 0 10u``, and the README's port table says the same.
