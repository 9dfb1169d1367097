Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan, and each finding below came with a failing case worked by hand. A second reading added cases S1 to S5. The first transistor lane was then read as a whole (L1 to L7), and the plan for the logic and the model once more before they were built (P1 to P5). The drawn lane, the model and the revised loop plan were read last (D1 to D6, M1 to M3 and V1 to V4). The table keeps the case, how bad it was, what changed, and what covers it now. "Built" means the cover exists and runs in ``make check``; "to come" means the part that carries the fix is not built yet and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Votes on 125 MHz words with Kp of 1 code and 5 word clocks of latency swing the loop by about 11 codes (0.34 UIpp), and the tracking error under 0.5 UIpp SJ and 300 ppm reaches 0.29 UI, more than the half eye.
     - high
     - Vote and filter on ck250 (8 UI updates), at most 3 cycles from sampler to interpolator step, Kp of 0.5 code with fractional bits, and the lane takes the mean code of the last 64 updates.
     - Built: ``jitter_tolerance`` and ``lock_time`` rows (``model`` bench), ``dither_uipp`` and ``latency_updates`` of the model, the logic case ``loop_latency``, and a model test of dither against latency. The loop now takes 5 updates (V3), and its recurrence at that latency is in the loop note (Tracking budget).
   * - R2
     - An 80 mV eye with +15 mV of sampler offset, +15 mV of CTLE offset and 10 mV of kickback leaves no margin, and trimming with stage 1's tail off put stage 2's gates at VDD.
     - high
     - Per half-eye budget. ``cal_en`` cuts the line off and ties stage 1's gates to VTERM, so the trim cancels both stages and the sampler at their normal common mode. Trim steps of at most 2 mV.
     - Built: the calibration switches in ``rx_term``, the sampler's trim (``trim`` bench), the ``offset`` bench of both CTLE stages and a sampler with mismatch (``sampler_offset`` row, 20 samples at tt, and ``make offset-corners``), the ``eye_height`` row at the slow corners, and the model's BER estimate with offsets and noise.
   * - R3
     - The edge-to-data interpolator error and a 20 ps duty-cycle error shift the data samplers, and the horizontal budget counted them once, leaving the half eye 0.015 to 0.075 UI short.
     - medium
     - Per half-eye budget with spacing error at most 11 degrees and duty-cycle error at most 8 ps, and a 0.55 UI design target at the slow corners.
     - Built: ``interp_spacing`` and ``interp_duty`` rows of the ``interp`` bench at every corner. eye_width row at the slow corners.
   * - R4
     - Quarter-period clock edges shrink at ff_cold, so mixing I and Q 250 ps apart gives 14 to 26 degrees of INL and steps of 3 to 4 codes.
     - medium
     - ``clkin_buf`` slows its edges to a time constant of at least 150 ps at ff_cold, the interpolator load pole is about 120 ps, I and Q stay in the pairs' linear range, and ``cml2cmos`` switches from half the nominal swing.
     - Built: interp_monotonic and interp_inl rows at every corner on the extracted clocking blocks, in both configurations. At ff_cold the extracted INL is 2.7 degrees with no backward step (sign-off run at commit 68e8bdb).
   * - R5
     - A pattern that starts at the operating point charges the 100 nF coupling caps to the first bit, and with a 10 us time constant every bit reads wrong.
     - high
     - The transmitter sits at zero differential through the operating point, then sends the pattern. Bits are compared once the channel has filled (40 bits).
     - Built: ``input_mean`` row (at most 5 mV at the pads) and the prbs rows of the ``lane`` bench.
   * - R6
     - After a loss of signal the integral random-walks past 1.5 codes per update, and re-entering acquisition with it slips forever.
     - high
     - Clamp the integral to about 600 ppm, clear it on every entry to acquisition, hold the filter while the transition density is low.
     - Built: integral clamp, clearing on every entry to acquisition and the density hold in ``rx_cdr_filter``, with the logic cases ``dead_line_then_data`` and ``static_samplers``.
   * - R7
     - The sequencer and registers ran on ck250, so with no lane clock nothing counted and no status could be read.
     - medium
     - ``rx_seq`` and ``rx_regs`` run on ``clk_cfg`` with synchronisers, and a watchdog ends in a "no lane clock" status.
     - Built: ``rx_seq`` and ``rx_regs`` on ``clk_cfg`` with a lane clock watchdog, and the logic case ``no_lane_clock``.
   * - R8
     - The sampler's aperture delay and a 1 % velocity difference between ladder and AMI channel move the sampling point 0.06 to 0.09 UI, which eye height and width do not show.
     - medium
     - The aperture delay is measured and used. The ladder's absolute delay is tested against the analytic channel. A row holds model and transistor timing margins within 0.05 UI.
     - Built: ``sampler_aperture`` deck in the lane bench, the channel delay test, and the ``model_sampling_margin`` row (``margin_error_ui`` of the ``lane`` bench at every corner).
   * - R9
     - The block currents summed to 14.1 mA, not 14.4 mA.
     - low
     - Table corrected.
     - Built: energy row on the transistor lane.
   * - S1
     - VTERM has about 3.8 kohm of source resistance and must charge both 100 nF coupling caps at power-up (0.76 ms), so calibration after a 100 us wait runs with the CTLE pair off, and a loss of lock never recalibrates.
     - high
     - The sequencer's line-settling wait defaults to at least the measured settling time with margin, with a counter wide enough. The settling time is measured from discharged coupling caps (``rx_term_settle`` deck).
     - Built: the settling measurement, a default line wait of 300,000 ``clk_cfg`` cycles (6 ms) in ``rx_seq``, and the logic case ``default_line_wait``, which brings the lane up from reset at that default.
   * - S2
     - The ck250 edge on which the demux words change was undefined, so the logic could capture a mixture of two words while every row passes.
     - medium
     - Words change a short delay after ck250 rises. The lane bench measures the smallest and largest ck250-to-word delay at every corner, and the flow will take them as input delays.
     - Built: ``word_delay_min_ps`` and ``word_delay_max_ps`` of the ``lane`` bench, and the words taken on the falling edge of ck250 in ``rx_alexander``. The flow's SDC takes them as input delays on ``data`` and ``edges`` (``flow/constraint.sdc``, flow note).
   * - S3
     - Trim and steering polarities were undefined, so logic and circuit could disagree and a trim search could end on a rail with 90 mV of offset, unseen by any row.
     - medium
     - The port table defines every trim and steering bit. The lane deck is driven by ``rx_pi_decode``'s outputs, and the model takes the sampler's measured trim table.
     - Built: the port table, the monotonic trim, and the lane deck driven by the steering that ``rx_pi_decode`` gives at the found code and by the trims that ``rx_offset_cal`` found on the model.
   * - S4
     - Nothing defined the lock flag, so the lock-time row could pass on silence, noise or a timer.
     - medium
     - Lock is defined by transition density, no slew-limited vote run, and few edge samples that differ from two equal data neighbours, over a stated window.
     - Built: the lock detector of ``doc/notes/loop.md``, which also needs words voting each way, and the logic cases ``silence``, ``dead_line_noise``, ``other_payload`` and the lock cases with error-free bits after the flag.
   * - S5
     - Found by the ``sampler_trim`` deck rather than by reading. Sign and 5 bits give 31 steps a side, so a range of at least 60 mV with steps of at most 2 mV leaves the step only 1.94 mV to 2.00 mV. A capacitive trim's step spreads by about 25 % over the corners, so no corner can hold both.
     - medium
     - A current trim of sign and a 7-bit magnitude replaced the capacitive one (see P5 and the sampler note).
     - Built: ``sampler_trim_step``, ``sampler_trim_range`` and ``sampler_trim_monotonic`` rows of the ``trim`` bench at every corner.
   * - L1
     - ``make lane`` and the block scripts ran decks on a corner header of their own, while sign-off used its own header and start-up file, and INL and trim steps differed by a few tenths.
     - medium
     - ``make lane`` runs ``signoff sim``, and ``scripts/sim.py`` runs a block deck through ``signoff sim`` with a generated configuration. The device tables still use the project's header.
     - Built: every figure in the README comes from a sign-off run.
   * - L2
     - Clock to q at the slow corners came within about 110 ps of the demux capture, and late edge decisions near zero input went unmeasured.
     - medium
     - The ``sampler_regen`` deck measures the regeneration time constant and the input below which the capture reads late, at each corner. The model counts such edge samples as random votes and adds the data samplers' share to the BER estimate.
     - Built: ``sampler_regen`` deck in the block decks of both command benches, and the model's ``late_edge_share`` and ``ber_late``.
   * - L3
     - The trim reached 27 mV at ss_cold while the mismatch samples ran only at tt.
     - medium
     - The same 20 samples run at ss_cold and ff_cold as ``make offset-corners``, recorded in the sampler note.
     - Built: ``offset`` bench (20 samples at tt) and the recorded corner runs.
   * - L4
     - At the codes chosen from block measurements the transistors gave 87 early against 53 late votes, a sign that the data samplers sat off the crossing centre.
     - low
     - The ``lane`` bench prints the transistors' votes at the found code beside ``margin_error_ui``. The first run showed every vote late, because the model's line had its own timing, and the model's line is now placed where the deck's arrives.
     - Built: ``votes_early`` and ``votes_late`` of the ``lane`` bench.
   * - L5
     - The sampler's trim bank was 70 device lines written bit by bit.
     - low
     - One trim cell subcircuit, instanced per bit with its count of units.
     - Built: ``sampler_trim_cell`` in ``spice/sampler.spice``.
   * - L6
     - The lane bench cost three times the plan, and a fault that reruns it at every corner would take CI past 30 minutes.
     - medium
     - Faults aim at the short benches (``logic``, ``trim``), and the one on a model row at the ``model`` bench. CI's time is stated at each landing.
     - Built: the fault entries in ``signoff/fukari.toml``.
   * - L7
     - ``.ci/run`` ended SIGNOFF FAIL on a slower machine of the same kind, because the lane deck took 52 minutes at tt against the bench's 30.
     - high
     - KLU, steps chosen by the truncation error, gate stand-ins for the edge clock's dummy loads and 310 bits. The deck takes about a sixth of its former CPU time with the eye within 1 % and energy 3 % lower (lane note), and the bench's time-out is 75 minutes.
     - Built: ``lane`` bench, timing recorded in the lane note.
   * - P1
     - Counting the latency from the word rather than from the sample put L at about 5 and the slew flag inside normal lock.
     - high
     - The words are taken on the falling edge, the vote is registered, and filter and decode follow in one cycle. L is measured by the logic bench and the model, and ``run_limit`` is 16, well above 2L+1.
     - Built: logic case ``loop_latency``, the model's ``latency_updates``, and the lock cases' vote runs (7 to 9). The latency is now 5 updates, with the run limit of 16 still above 2L+1 = 11 (V3).
   * - P2
     - A circuit fault planted in a block that is later drawn stops being caught once the extracted netlist replaces the schematic.
     - high
     - Circuit faults go into the sampler, which stays schematic.
     - Built: both circuit fault entries patch ``spice/sampler.spice``.
   * - P3
     - The lock cases from reset, the model bench's repeated decks and a fault on a model row took CI to about 290 CPU minutes.
     - high
     - The lock cases start at acquisition with the line wait set short through its register, and one bring-up checks the default. Faults aim at the cheapest bench that shows them.
     - Built: the logic bench's cases. CI's wall and CPU time are stated at each landing.
   * - P4
     - The plain mean of codes dithering over 63, 0 and 1 is about 16, half a UI away.
     - medium
     - The mean is taken over the unwrapped code and reduced modulo 64.
     - Built: ``MEAN_CODE`` in ``rx_cdr_filter`` and its test across the wrap in ``tests/test_rtl.py``.
   * - P5
     - Waiting for a mismatch sample to miss could not close the trim's reach, and a late redesign would reopen the RTL, registers and model.
     - medium
     - A current trim of sign and 7 bits with steps that track over the corners, carried through the ports, the RTL, the model and the decks.
     - Built: the ``trim`` bench rows at every corner and the ``offset`` bench.
   * - D1
     - At ss, 1.71 V, -40 C with low resistors and half input swing, the cml2cmos duty loop rang with a 20 ns period and 73 ps of duty error against 8 ps, and at ss_cold it settled poorly (36 ps after 40 ns, extracted). The correction biases the trip point of an AC-coupled inverter fed by a small swing, so its gain follows the swing.
     - high
     - A dominant-pole loop whose gain does not follow the swing, with at least 45 degrees of phase margin in a broken-loop ac run at the locked and crossed corners and both swings, the duty judged after the loop has settled, and a reference current of +-10 % among the crossed cases.
     - Open, in ``signoff/pending`` (``crossed_cml2cmos_duty``). A cut with the correction at a rail-to-rail stage and an integrator as the only low pole had at least 50.3 degrees of margin on the schematic at all eight corners and both swings, but missed the duty row at ff_hot_low_vdd (8.22 ps, schematic) and gave 231.5 ps extracted at ss_cold_rc_low, so it was not kept (cml2cmos note, Problems met). The cell, the interpolator deck and the lane stay as they were.
   * - D2
     - rx_term's bench loaded the termination with 25 fF where the first CTLE stage's 200 um pair sits, so the pad capacitance read 193 fF instead of about 395 fF at tt, and the pad-to-gate bandwidth 5.8 GHz instead of 1.36 GHz at ss_cold. The .ibs C_comp came from that run.
     - medium
     - ``rx_term_tb`` carries both CTLE stages, biased as in the lane, with the four samplers behind them, and ``scripts/make_ibs.py`` takes C_comp from it (typ 395.0 fF, min 331.2 fF). The series calibration switch stays at 30 um: without it the pad would grow by 10 to 102 fF and the return loss fall at three corners, and calibration would lose its line cut-off (rx_term note, Series switch).
     - Built: the deck, run by the ``model`` and ``lane`` benches for the model's pad transfer at every corner, the generated .ibs, and ``rx_term_switch`` in ``benches/crossed.toml`` with the switch's figures, outside CI.
   * - D3
     - The sampler decks drove 1.35 V behind an ideal 300 ohm, while the CTLE delivers 1.20 V at ss and 1.51 V at ff_cold, and cml2cmos_tb drove 1.4 V with stand-in pins while the interpolator delivers 1.42 to 1.67 V. The model's aperture and clock-to-q came from those decks.
     - medium
     - Every sampler deck drives its sampler from both real CTLE stages, so common mode, swing and source impedance are the CTLE's at the corner, with the lane's wire loads and the other samplers' pins. cml2cmos_tb is driven by the interpolator itself with the lane's clock load (cml2cmos note).
     - Built: the decks, run by the ``model``, ``lane`` and ``trim`` benches at every corner. The model's timing margin against the transistors at ss_cold moved from 0.0475 to about 0.04 UI in own lane runs (sampler note).
   * - D4
     - The CTLE tail's lowest VDS was checked only at its operating point, and a long run of the 0.8 Vppd launch pulls stage 1's low-side source toward the knee.
     - low
     - The lane reports the tails' lowest VDS over its whole pattern, and ``ctle_swing`` ramps the pads slowly and reports the largest input before a tail comes within 50 mV of its VDSAT.
     - Built: ``tail_vds_min_mv`` and ``largest_input_mvppd`` of the ``lane`` bench at every corner, in the datasheet's Further figures (969 mVppd at ss_hot in own runs, ctle_stage note, Headroom).
   * - D5
     - The energy row counted every analog block and the clock path but not rx_digital.
     - low
     - The flow bench runs the routed netlist in the logic bench for a VCD of tracking with PRBS7 and reads OpenROAD's power report at the typical Liberty corner. The datasheet adds it to the lane's figure and holds the sum to the energy row's limit, and the idle register groups of the logic are clock gated.
     - Built: ``logic_power_mw`` and ``logic_energy_pj_per_bit`` of the ``flow`` bench and the datasheet's Energy section. The first figure, 26.78 mW (13.39 pJ/bit), put the receiver over 22 pJ/bit, so rx_digital now gates the clocks of the groups that are idle while tracking (offset calibration, status and command copies, mean code, forced code, settings): 19.18 mW, 9.59 pJ/bit, in an own run of the flow bench (logic and flow notes).
   * - D6
     - The model, lane and interpolator benches of both configurations read block-deck figures from a store under ``build/block_runs/`` that outlived the sign-off run and whose key left out the start-up file.
     - high
     - The store is gone. Every bench runs its own block decks in its own run folder, and the decks were made cheaper instead (block decks about 74 CPU seconds at tt instead of about 500, a shorter interpolator deck, a lane deck with B-source clocks, a cheaper trim bench).
     - Built: ``fukari/model_params.py`` (``run_deck``) and its test that a run writes nothing outside its folder and reruns every time (``tests/test_model_params.py``). CI's time per bench is in the README.
   * - M1
     - GetWave failed for good on blocks of one to three bits, from the eighth call on at one bit a call.
     - high
     - Each word's sampling instants are worked out exactly before the waveform is checked, pending steering changes included, and the clocks take their first code before the first check. A call returns the clock times it has ready.
     - Built: ``tests/test_model_ami.py`` runs the declared triple through pyibis-ami's AMIModel at 1, 2, 3 and 80 bits a call against one long call (same output, decisions, clock times and final code).
   * - M2
     - AMI_Init opened a parameter file that the .ibs does not name, and on failure returned a message that pyibis-ami does not check, so GetWave passed the input through.
     - high
     - The four corner sets are built into the library (``model/corners/``, written by ``scripts/make_model_params.py``) and the .ami parameter ``corner`` picks one. A parameter file is an optional override. AMI_Init returns 0 on an unknown corner, an unreadable file or a value out of range, and GetWave repeats the failure.
     - Built: tests through pyibis-ami with only the .ibs, .ami and library in a folder (AMI_Init, one-bit GetWave, every corner set against its file, seven bad parameters). The typical set is also the logic bench's, and ``model_params_distance`` holds it to the tt decks.
   * - M3
     - pyibis-ami joins whole clock buffers, so -1 terminators and zeros appear among the clock times, and the parameter builder's pad step always used the 30 cm channel.
     - low
     - The README's model section says how clock times come back. ``fukari.model_params`` takes ``--length`` for the channel, and ``--from`` rebuilds a set for another channel without the decks.
     - Built: the README (The model) and ``tests/test_model_params.py``.
   * - V1
     - Besides the code, the frequency register, the mean code, the density sum, the lock windows, the run lengths and the PRBS count all had carries of 8 to 24 bits in one-cycle recurrences.
     - high
     - The code is held as its steering and moves one code an update, the proportional fraction is two bits, the fine accumulator is sliced with registered carries, the frequency register changes once every four updates over a declared multicycle path, and the other counts are sliced, Johnson-coded or carry-save. The model copies the filter register for register.
     - Built: the ``flow_setup_slack`` row (routed, both corners) and ``tests/test_rtl.py`` (filter against the model on recorded vote streams, update by update). ``make timing`` (the flow's synthesis timed unplaced, a row per recurrence) runs outside CI, and still reads -0.09 ns unplaced on the half-cycle path from the ``data`` port into the falling-edge decisions, which the routed flow meets.
   * - V2
     - CI took 285 CPU minutes with the store and would take about 400 without it, against 200.
     - high
     - Cheaper block decks, interpolator deck, lane deck and trim bench, and the flow on a die sized to the logic. Each bench's CPU time is measured and listed.
     - Open, in ``signoff/pending`` (``ci_budget``): a clean-clone ``.ci/run`` took 330.8 CPU minutes at 1fc99da after four recorded attempts (README), and the interpolator deck, run 16 times, is held to its length by the duty loop of cml2cmos (D1).
   * - V3
     - A vote register makes L = 4 while the plan, the bench and the budget held 3.
     - medium
     - L is stated once (loop note, Latency) and used by the latency case, the run limit, the README and the budget. The routed logic drives the steering about 3 ns after ck250 at the slow corner, so the lane itself takes two updates and L = 5. The model takes that steering delay, and the recurrence was rerun at L = 5: 0.176 UI of one-sided tracking error, so the slow corners need a 0.62 UI eye against the 0.80 UI measured.
     - Built: logic case ``loop_latency`` (5), ``tests/test_model_loop.py``, ``run_limit`` 16 against 2L+1 = 11, ``scripts/loop_budget.py`` and the loop note's budget.
   * - V4
     - With a step of one code per vote, an integral carry deferred behind the proportional path could wait for a whole run, and a second carry could arrive first.
     - medium
     - Kp is 1/4 or 1/2 code only (a two-bit register), the clamp stays below 0.5 code an update (11-bit INTEG_LIMIT), and a deferred step always lands on the next update, so the code never moves two codes.
     - Built: the recorded vote stream ``tests/cases/votes.txt`` with carries inside runs of equal votes, both clamps, held batches and both wraps, run against the model in ``tests/test_rtl.py`` with a check that no update moves more than one code.
