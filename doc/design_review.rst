Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan, and each finding below came with a failing case worked by hand. A second reading added cases S1 to S4. The table keeps the case, how bad it was, what changed, and what covers it now. "Built" means the cover exists and runs in ``make check``; "to come" means the part that carries the fix is not built yet and the case stands in ``signoff/pending``.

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
     - To come: jitter_tolerance and lock_time rows, model dither figure, a logic case that counts cycles from vote to steering.
   * - R2
     - An 80 mV eye with +15 mV of sampler offset, +15 mV of CTLE offset and 10 mV of kickback leaves no margin, and trimming with stage 1's tail off put stage 2's gates at VDD.
     - high
     - Per half-eye budget. ``cal_en`` cuts the line off and ties stage 1's gates to VTERM, so the trim cancels both stages and the sampler at their normal common mode. Trim steps of at most 2 mV.
     - Built: the calibration switches in ``rx_term`` and the sampler's trim (``sampler_trim`` deck). To come: sampler_offset row with a mismatch bench of CTLE and sampler together, eye_height row at the slow corners.
   * - R3
     - The edge-to-data interpolator error and a 20 ps duty-cycle error shift the data samplers, and the horizontal budget counted them once, leaving the half eye 0.015 to 0.075 UI short.
     - medium
     - Per half-eye budget with spacing error at most 11 degrees and duty-cycle error at most 8 ps, and a 0.55 UI design target at the slow corners.
     - Built: ``interp_spacing`` and ``interp_duty`` rows of the ``interp`` bench at every corner. eye_width row at the slow corners.
   * - R4
     - Quarter-period clock edges shrink at ff_cold, so mixing I and Q 250 ps apart gives 14 to 26 degrees of INL and steps of 3 to 4 codes.
     - medium
     - ``clkin_buf`` slows its edges to a time constant of at least 150 ps at ff_cold, the interpolator load pole is about 120 ps, I and Q stay in the pairs' linear range, and ``cml2cmos`` switches from half the nominal swing.
     - Built: interp_monotonic and interp_inl rows at every corner (schematic until the layout is drawn).
   * - R5
     - A pattern that starts at the operating point charges the 100 nF coupling caps to the first bit, and with a 10 us time constant every bit reads wrong.
     - high
     - The transmitter sits at zero differential through the operating point, then sends the pattern. Bits are compared once the channel has filled (40 bits).
     - Built: ``input_mean`` row (at most 5 mV at the pads) and the prbs rows of the ``lane`` bench.
   * - R6
     - After a loss of signal the integral random-walks past 1.5 codes per update, and re-entering acquisition with it slips forever.
     - high
     - Clamp the integral to about 600 ppm, clear it on every entry to acquisition, hold the filter while the transition density is low.
     - To come: logic cases of 50 us of noise then 300 ppm data, and of static samplers with mixed signs.
   * - R7
     - The sequencer and registers ran on ck250, so with no lane clock nothing counted and no status could be read.
     - medium
     - ``rx_seq`` and ``rx_regs`` run on ``clk_cfg`` with synchronisers, and a watchdog ends in a "no lane clock" status.
     - To come: logic case with ck250 held low.
   * - R8
     - The sampler's aperture delay and a 1 % velocity difference between ladder and AMI channel move the sampling point 0.06 to 0.09 UI, which eye height and width do not show.
     - medium
     - The aperture delay is measured and used. The ladder's absolute delay is tested against the analytic channel. A row holds model and transistor timing margins within 0.05 UI.
     - Built: ``sampler_aperture`` deck in the lane bench, channel delay test. To come: model_sampling_margin row.
   * - R9
     - The block currents summed to 14.1 mA, not 14.4 mA.
     - low
     - Table corrected.
     - Built: energy row on the transistor lane.
   * - S1
     - VTERM has about 3.8 kohm of source resistance and must charge both 100 nF coupling caps at power-up (0.76 ms), so calibration after a 100 us wait runs with the CTLE pair off, and a loss of lock never recalibrates.
     - high
     - The sequencer's line-settling wait defaults to at least the measured settling time with margin, with a counter wide enough. The settling time is measured from discharged coupling caps (``rx_term_settle`` deck).
     - Built: the settling measurement. To come: the sequencer's default wait and its logic case.
   * - S2
     - The ck250 edge on which the demux words change was undefined, so the logic could capture a mixture of two words while every row passes.
     - medium
     - Words change a short delay after ck250 rises. The lane bench measures the smallest and largest ck250-to-word delay at every corner, and the flow will take them as input delays.
     - Built: ``word_delay_min_ps`` and ``word_delay_max_ps`` figures of the lane bench. To come: flow input delays from them.
   * - S3
     - Trim and steering polarities were undefined, so logic and circuit could disagree and a trim search could end on a rail with 90 mV of offset, unseen by any row.
     - medium
     - The port table defines every trim and steering bit. The interp and lane decks will be driven by ``rx_pi_decode``'s outputs, and the model will take the sampler's measured trim table.
     - Built: the definitions in the port table and the ``sampler_trim`` deck's monotonic trim. To come: the decks driven by the logic's decoder.
   * - S4
     - Nothing defined the lock flag, so the lock-time row could pass on silence, noise or a timer.
     - medium
     - Lock is defined by transition density, no slew-limited vote run, and few edge samples that differ from two equal data neighbours, over a stated window.
     - To come: logic cases of silence, noise and non-PRBS payload with error-free bits after the flag.
   * - S5
     - Found by the ``sampler_trim`` deck rather than by reading. Sign and 5 bits give 31 steps a side, so a range of at least 60 mV with steps of at most 2 mV leaves the step only 1.94 mV to 2.00 mV. A capacitive trim's step spreads by about 25 % over the corners, so no corner can hold both.
     - medium
     - Partly fixed. The step is held at 2 mV or less at every corner (1.96 mV at ff_cold), which leaves a range of 27 mV at ss_cold to 55 mV at ff_cold (sign-off run of the ``trim`` bench). The range needed is set by the mismatch spread, so the offset bench will decide between a sixth magnitude bit and a step that tracks the pair.
     - Built: ``sampler_trim_step``, ``sampler_trim_range`` and ``sampler_trim_monotonic`` rows of the ``trim`` bench at every corner, pending where missed.
