Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who had only the requirements and the plan. They worked concrete cases by
hand, without circuit simulation. The findings below were fixed in the plan
before any block was designed. A second reading of the plan against the
specification added the cases in the second table.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The VCO rows read the lowest band at the top of the window and the
       highest band at the bottom, which holds only for a falling tuning curve.
     - high
     - The rows judge the lowest and highest frequency that any band reaches
       inside the window. Frequency rises with vctrl.
     - vco bench rows at tt, ss and ff, and ``tests/test_measure.py``, which
       tries the extreme and overlap code on rising and falling curves
   * - 2
     - The crossover ``Icp·R1·Kvco/(2πN)`` was taken for the closed-loop
       bandwidth, which is about 1.4 times larger.
     - high
     - The loop is sized from the sampled model's -3 dB figure, with fine
       mode centred at 2.5 MHz.
     - model bench rows ``fine_bandwidth``, ``fine_phase_margin`` and
       ``coarse_bandwidth`` at tt, ss and ff, met in the clean-clone sign-off
       of commit 4ed2f74, and the closed-form tests of ``model/linear.py``
   * - 3
     - With a beta-multiplier pump current, ``Icp·R1`` moves 2.1 to 2.4 times
       over corners, and the bandwidth with it.
     - high
     - The pumps take a VDD-ratio reference across an xhigh_po resistor
       matched to R1, and band search sets a 2-bit pump code.
     - ``bias_gen`` and the pump deck (``icp_r1_v`` at every corner); the
       model's band search and the logic bench's gain-code cases
   * - 4
     - A band plan of 500 to 1070 MHz at tt misses 600 MHz at ff and
       800 MHz at ss.
     - high
     - Eight bands from 470 to 1090 MHz at tt with wide overlap.
     - vco bench rows at tt, ss and ff
   * - 5
     - Without a preset, range_det starts in fine mode, and the precharge PFD
       pumps the wrong way outside ±π.
     - medium
     - range_det's RC node is preset to VDD (coarse) until the pumps are
       enabled.
     - loop bench ``locked``, which requires a start in coarse mode and a
       hand-over
   * - 6
     - Plain successive approximation never counts its final code and
       rejects the edge bands.
     - high
     - Two windows pick the nearer band and two measure the gain at VDD/3
       and 2VDD/3.
     - the logic bench's edge-band and calibration-failure cases
   * - 7
     - A brief hand-back after lock restarts the 30 µs band search.
     - medium
     - Lock drops after 64 cycles of lc low or a count error, and the search
       restarts only after 1000 cycles without lock.
     - the logic bench's phase-jump case, which must re-acquire without a
       new search
   * - 8
     - A spacing budget at 3 sigma fails one of 240 spacings in about one run
       of five.
     - high
     - Random parts are budgeted at 3.7 sigma.
     - pending ``phases-bench`` and the phases rows
   * - 9
     - A 5.5 µs loop run takes about 45 minutes a corner.
     - medium
     - The loop run settles from a near-lock preset in 1.5 µs, and circuit
       faults aim at short benches.
     - loop bench wall time (``ngspice_wall_s``), printed by every run; still
       about 40 minutes at tt and listed as ``loop-run-time``
   * - 10
     - The bleed offset adds to the dead zone, and neither was bounded.
     - medium
     - The fine-path dead zone must stay under 60 ps, and the bleed is sized
       so that lock sits under 150 ps.
     - pfd deck ``dead_zone_ps`` at every corner, and the loop row
       ``static_phase_error``
   * - 11
     - Clocking the divider from ph0 loads one phase more than the others.
     - low
     - A ninth converter clocks the divider, and three dummies balance every
       ring node.
     - ``circuits/pll_core.spice``; pending ``phases-bench``

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Band search accepts a target only between a band's VDD/3 and 2VDD/3
       counts. With 8.5% band steps, 800 MHz at ss and 600 MHz at ff fall
       outside every band's range, so calibration fails while the VCO rows
       pass.
     - Wider band steps, so that 600 and 800 MHz sit between the VDD/3 and
       2VDD/3 frequencies of some band at every corner.
     - vco bench ``search_margin_mhz`` at every corner
   * - 2
     - A change of div_sel in lock relocks in the old band, with vctrl outside
       the range over which ``Kvco/f`` is specified and a stale pump code.
     - Any change of div_sel starts the full band search and gain
       measurement.
     - the logic bench's case that changes N from 8 to 7 in lock
   * - 3
     - The phases rows would be judged on the schematic ring, while wiring on
       the extracted ring can move one spacing by 2 to 6 ps.
     - The phases deck runs the extracted ring_core with schematic buffers.
     - pending ``phases-bench``, ``ring_core-layout`` and the phases rows
   * - 4
     - Frequency drift with temperature after band search has no limit. A
       chip calibrated cold can leave the tuning window as it warms.
     - A limit on ring drift at fixed band and vctrl, and a run that
       calibrates at one temperature extreme and locks at the other.
     - row ``temperature_hold`` (vco bench ``hold_margin_mv``), and the model
       bench's lock points after the temperature moves

Findings on the first transistor loop
-------------------------------------

The first loop that locked on transistors was read against its netlists,
benches, waveforms and sign-off figures, with hand calculation and one
30-sample DC run of the phase converter. The plan was fixed where it was wrong,
and three rows were added to the locked limits (``vco_range_high_slow_cold``,
``vco_range_low_fast_hot`` and ``temperature_hold``). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - ``Kvco/f`` was 0.73, 0.50 and 0.97 /V at tt, ss and ff, while the
       pump code can only correct 0.22 to 0.44 /V. Every corner picked code
       00, and the loop bench clamped the code without saying so.
     - high
     - The oscillator's control current is mostly a fixed share, so that
       ``Kvco/f`` of every band lies inside 0.22 to 0.44 /V. Band search, the
       loop bench and the model raise an error where the wanted pump scale
       lies outside the code range.
     - vco bench ``kvco_over_f_per_v`` for each band; model rows
       ``fine_bandwidth``, ``fine_phase_margin`` and ``coarse_bandwidth``;
       the model's search tests and the logic bench's calibration-failure
       cases
   * - 13
     - The control current rose steeply hot. At ss, 1.71 V and -40 °C no band
       reached 800 MHz, and at ff, 1.71 V and 125 °C none went below
       600 MHz. A chip calibrated cold left its window as it warmed.
     - high
     - A fixed control current set by a load replica's Vsg across a mix of
       high_po and xhigh_po resistors, chosen for a temperature coefficient
       near zero, with a small tuned share from vctrl.
     - rows ``vco_range_high_slow_cold``, ``vco_range_low_fast_hot`` and
       ``temperature_hold`` (vco bench ``hold_margin_mv``)
   * - 14
     - The phase converter's input-referred offset was 40 mV sigma in a
       30-sample DC run at tt, about ten times what the spacing budget allows.
     - high
     - The pair, its load and the threshold replica are to be sized for
       matching, with enough first-stage gain to divide down the inverters.
       Partly fixed. The converter is now a native follower on each input,
       AC-coupled into an inverter biased at its own threshold, with a tie
       between the two sides, so no pair's match sets the decision point.
       The converter deck reads an edge spread of 5.49, 6.12 and 3.96 ps
       sigma on the rising edge at tt, ss and ff (55.5, 29.9 and 79.2 ps
       before), still above the 1 ps budget, which the analysis in
       ``doc/failures/converter-mismatch.md`` shows out of reach within the
       power row with this ring. Runs: ``signoff sim`` of the converter deck
       on commit 9d51db9 and of the phases bench on commit 00a9271, 30
       samples at each corner, schematic.
     - rows ``converter_edge_sigma_rise`` and ``converter_edge_sigma_fall``
       (converter deck) and ``phase_spacing`` (phases bench), open in
       ``signoff/pending``; rows ``duty_cycle_low`` and ``duty_cycle_high``
       (phases bench), met at tt, ss and ff
   * - 15
     - Static phase error was read from the last 300 ns of a 1.5 µs run,
       while the R1·C1 tail was still moving (a fit gave about 82 ps against
       the 150.5 ps reported at tt).
     - high
     - Static phase error is read only from ten transistor cycles started
       in lock from a settled state, as the mean offset of the last five. The
       floating band-capacitor plates start at their level in oscillation, so
       the ring does not speed up through the ten cycles. The whole tt loop
       also prints the drift of C1's node over its last 300 ns.
     - row ``static_phase_error`` at tt, ss and ff
   * - 16
     - The precharge PFD's pulses still switched the fine pump in coarse mode,
       so its output ran to a rail and shared about 20 fC into vctrl at the
       hand-over.
     - medium
     - The fine pulses are gated with lc and the pump's enable, as the
       coarse pump's are, and the bleed is removed. With the gates at twice the
       smallest drive the dead zone reads 0 ps at tt, ss and ff.
     - ``circuits/cp_fine.spice``; pfd deck ``dead_zone_ps``; row
       ``static_phase_error``
   * - 17
     - No bench ran div678 at the top band's frequency, so a divider that
       skipped edges would have misled band search.
     - medium
     - A divider deck finds the highest clock at which every ratio counts
       right, and the model bench fails if that lies below the highest
       frequency that search can reach.
     - div deck ``max_clock_mhz``; model bench at tt, ss and ff
   * - 18
     - The ff loop's transient operating point never converged, because
       gmin stepping landed the xhigh_po chains at a false high-voltage
       state.
     - medium
     - Every transistor loop starts with ``uic`` from the operating point of
       its held blocks, solved on those blocks alone from node sets without
       gmin stepping. The loop bench also starts the bias, pumps, filter, range
       detector and vco_ctrl from a 100 ns supply ramp and prints when the
       bias arrives.
     - row ``lock_every_corner`` at ff, and the loop bench's
       ``bias_start_ns`` at every corner

Findings on the loop at every corner
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The band capacitors' off plates floated. The ring pulled each plate
       below vss on every trough, and the drain junction charged it over
       microseconds, so search counted a moving curve and the benches
       measured curves with the plates at 0 V.
     - high
     - The band bit inverters pull an off switch's gate to voff, the gate of
       a diode fed about 1 uA, so the switch stays in weak inversion. It
       clamps its plate's trough near vss within about 100 ns and adds no
       capacitance (``doc/failures/vco-floating-plates.md``).
     - ``make band-change`` at ss and ff, at -40 and 125 °C; the vco rows
   * - 20
     - The static phase error was read from ten transistor cycles that
       started 12 to 81 mV from their lock point and still moved by up to
       73 ps.
     - high
     - The settling run's behavioural ring is fitted to the settled curve,
       its divider drives the feedback through div678's own output inverter,
       and it stops once its offset moves less than 0.5 ps over five cycles
       with a still C1 node. The transistor run starts within 20 ppm, and
       the static error is given only where the offset drifts less than
       2 ps over the last five plain cycles (``doc/failures/loop-static-drift.md``).
     - row ``static_phase_error`` with ``static_drift_ps`` beside it at tt,
       ss and ff
   * - 21
     - The hold margin was 4 mV at ff, measured on unsettled curves, in a
       band the bench chose by its own rule, at default tolerances.
     - medium
     - The hold is measured on settled curves, in the band that the logic's
       search takes, at the corner's supply and at 1.71 V. It reads 62, 39
       and 6 mV at tt, ss and ff, against a design target of 40 mV, which
       stays open (``doc/failures/vco-hold-margin.md``). The top of the
       window's Kvco/f is set by the tuned share's shape, not the follower's
       headroom (``doc/failures/vco-gain-window-top.md``).
     - rows ``temperature_hold``, ``hold_margin_design`` and
       ``kvco_over_f_window``; ``make hold-reltol``
   * - 22
     - Re-sizing the converter cannot meet spacing or duty.
     - high
     - Fixed for the duty cycle, not for the spacing. The replacement ties
       two AC-coupled, self-biased paths fed in opposite senses and drives the
       lane through three stages whose skews cancel: its duty error without
       mismatch is +0.41, +0.80 and +0.25% at tt, ss and ff, and the phases'
       duty cycles stay within 48.66 to 51.54% over 30 samples at every
       corner. The largest spacing error fell from 244, 118 and 283 ps to
       22.0, 26.3 and 16.4 ps at tt, ss and ff, against 10 ps. Runs as for
       finding 14.
     - row ``converter_duty`` (converter deck at tt, ss and ff, and at both
       crossings with ``make crossing-converter``), met at the three corners;
       rows ``duty_cycle_low`` and ``duty_cycle_high`` met; ``phase_spacing``
       open; the planted fault ``converter_tie_gate`` fails ``converter_duty``
   * - 23
     - 700 MHz sat at the edge of search at ss, and a 1% shift of band 6
       raised ``cal_fail`` though band 7 would hold it.
     - medium
     - Before ``cal_fail`` the logic and the model count the neighbour band
       on the target's side and take it if it holds the target. The vco
       bench prints the search margin of all three targets in the band the
       logic takes. It reads 1.41% and 1.62% at ss, which stays open
       (``doc/failures/vco-search-margin.md``).
     - logic bench cases ``neighbour_band_ss``, ``neighbour_band_taken`` and
       ``cal_fail_between_bands``; row ``search_margin``
   * - 24
     - Sign-off needed 463 processor-minutes for half of the specification.
     - high
     - ``make loop`` left CI. The loop bench takes the 1 ns step in its own
       transistor run at every corner, so the step bench is gone, and it
       measures only the blocks and the band its comparison needs. The
       settling run drives the phase outputs from the behavioural ring. A
       tuning curve is one transient a band. The model bench tunes its moved
       bands every 0.2 V. Every command bench prints ``cpu_min``.
     - the processor table that ``.ci/run`` prints
   * - 25
     - Band search opened its count window 160 ns after a psel or band
       change, while the preset ladder drives C1 with a time constant of up
       to 664 ns.
     - high
     - The window opens 352 cycles after every band or psel change, more
       than five time constants at ss. The model charges C1 through the
       ladder's resistance and counts with the same gap.
     - the logic bench's lock cases and ``tests/test_model_search.py``
   * - 26
     - The three-bit ladder steps 7.6 to 17.1% between adjacent bands, as
       wide as a band's range between VDD/3 and 2VDD/3, so 700 MHz keeps
       only 0.03% of search margin at ss and -40 °C.
     - high
     - Four band bits with capacitors of 2.6, 5.2, 10.8 and 22.4 fF on every
       node. The steps are 3.3 to 11.2% against ranges of 15.9 to 23.6%, and
       the least range less step is 7.1% (ss), above the 6% that 4% and two
       counts need. Search, the logic, the model and every deck carry
       ``band[3:0]``, and the logic's result register holds the band and
       code (``rtl/README.md``).
     - row ``search_margin`` at every corner and both crossings;
       ``tests/test_model_search.py``; the logic bench's nearer-band case
   * - 27
     - At ff and 1.89 V the fast bands slow by 10 to 13% from -40 to 125 °C
       at a fixed band and vctrl, more than the window above mid-rail holds.
     - high
     - Taken: a higher ``Kvco/f`` at the top of the window, from a second
       tuned follower in vco_ctrl that starts near 0.7 V. No control current
       built from the kit's devices moved ss and ff apart
       (``doc/failures/vco-hold-margin.md`` gives the attempts), so the drift
       itself stays up to +8.3% at ss and -10.3% at ff. The smaller band
       steps and the steeper top hold the lock point inside the window:
       the hold margin is 274, 313 and 64 mV at tt, ss and ff in the CI run
       of commit 03c052d.
     - rows ``hold_margin_design`` and ``temperature_hold``; ``make
       crossing-hold``
   * - 28
     - Tails of four times the area take the ring's spacing sigma only from
       2.7 to 1.6 ps against its 1.2 ps share.
     - medium
     - The phases bench prints the ring's own share, held by the design row
       ``ring_spacing_share``. The sensitivity run
       (``scripts/ring_sensitivity.py``) shows that the lvt loads set it
       (2.80 ps from the bias loads, 1.60 from the diode loads, 1.44 from the
       input pairs, 0.43 from the tails), so the ring was not resized: 1.2 ps
       needs loads about nine times larger in area and about three times the
       ring's current. The vbn pole sits at 236 to 388 MHz
       (``scripts/vbn_pole.py``). The row stays open.
     - row ``ring_spacing_share``; ``tests/test_phases.py``
   * - 29
     - A DC-coupled pair behind the native followers brings their offset
       back, and a pair of 4 µm² slews too slowly from a 40 µA tail.
     - high
     - The landed converter keeps its coupling capacitor, so no DC pair
       follows the followers. The converter redesign for the spacing row is
       still open.
     - rows ``converter_edge_sigma_rise``, ``converter_edge_sigma_fall`` and
       ``phase_spacing``
   * - 30
     - The converters have no power-down input, and at ss and -40 °C 2 of 30
       samples lose their edges.
     - medium
     - phase_buf has a ``pd`` input that switches its first inverters off
       and sets its output low, so the twelve draw 0.024 µA with pd high.
       The lost edges came from a start of bias_gen with almost no current,
       which the converter deck now avoids by starting nbias as the loop
       decks do (bias_gen's start-up is listed as open). With 3 x 3 coupling
       capacitors all 30 samples keep both edges at ss and -40 °C, and the
       duty error is -0.85%. The phases deck starts without an initial
       condition on the divider's clock. The dummies keep the whole
       converter.
     - ``make crossing-converter``; row ``powerdown_current``; the phases
       bench
   * - 31
     - Sixteen bands would double the model bench's tuning cost.
     - low
     - The model, vco and loop benches tune only the bands and preset levels
       that the searches (and, for the model and vco benches, a one-count
       error) ask for (``sukvane/search_tuning.py``). The model bench still
       takes more than 10 processor-minutes a corner, most of it in the
       block decks.
     - the processor table that ``.ci/run`` prints
   * - 39
     - The powerdown deck holds ``preset`` low, but in reset ``pll_ctrl``
       holds it high beside ``pd``, so the preset ladder conducts and the core
       draws over 10 µA at every corner.
     - medium
     - Not fixed.
     - row ``powerdown_current``, pending

Findings from the sixteen-band CI run
-------------------------------------

The clean-clone CI run of commit 03c052d timed out at 8312 s. These findings
come from its logs and from single benches run afterwards on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI-1
     - The whole transistor loop at tt no longer fits a bench. The
       sixteen-band loop costs about 1.6 s of ngspice time for each simulated
       nanosecond, so the 2.3 µs run to the step took 3593 s of wall time and
       the bench 77.5 processor-minutes (``signoff sim`` loop at tt, commit
       4e3667f). In CI it reached sign-off's 120-minute time-out.
     - high
     - The whole loop takes over 30 minutes at tt, so the loop bench runs
       the specification's two runs there too, as at ss and ff, and reads
       the power over the plain cycles of the run started in lock. The
       whole loop from preset stays in the ``lock`` bench (``make loop``).
       On commit 4e3667f it locked with one hand-over 298 ns after release,
       at 8.775 mW, with a static error of 10.4 ps (drift -0.24 ps) and a
       step error of 5.78% against the model.
     - rows ``lock_typical``, ``power``, ``static_phase_error`` and
       ``model_agreement`` at tt; ``make loop``
   * - CI-2
     - Sign-off ran with ``-j 16`` and every command bench started three
       ngspice runs, so the load average stayed at 30 to 40 on eight
       processors. A band's tuning deck took 62 processor-seconds alone, 78
       with eight copies side by side and 117 with sixteen.
     - high
     - The benches' own ngspice runs wait for one of nproc shared slots
       (``sukvane/slot.py``), and the loop bench's runs take the first free
       one. The
       crossing runs of the vco bench tune only bands 0 and 15, the hold
       reads the far end from the searches' preset points, and the model
       bench's block decks simulate only the cycles and steps that its
       figures read.
     - the processor table that ``.ci/run`` prints;
       ``tests/test_slot.py``, ``tests/test_vco_bench.py``

Findings on the drawn ring, the flow and the jitter estimate
------------------------------------------------------------

The first jitter estimate missed its row at every corner. Two of the
findings of that reading belong to the estimate and the bias that sets it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - vco_ctrl's vbn diode (2.96/0.5) gave 39 of the 45 nV/√Hz at vbn at
       1 MHz, and vbn, common to the four tails, carried the whole control
       current, so the bias alone gave 27.5, 27.4 and 24.8 ps against the
       12 ps row.
     - high
     - Each ring tail is split into a fixed tail (10/0.5) on ``vbf``, which
       1.1 MΩ and about 2.7 pF of gate low-pass below 41 to 56 kHz, and a
       tuned tail (24/1) on ``vbn``. A filtered copy of the reference
       current is subtracted from the tuned branch, so the tuned share
       starts near 0.4 V at the slow and cold corner with low R and C and
       carries about 38% of the tail current at the tt lock point. The
       tuned V-to-I runs at four times its current, so that the pfet mirror
       needs a gain of only 2.35 and a vctrl step settles at vbn as fast as
       before, and vbn's diode is twice a tuned tail (48/1). A switch
       bypasses both filters' resistors for about 0.7 µs after pd falls,
       and vbf is pulled to vss with pd high. The sizing steps are in
       ``doc/failures/jitter-bias-noise.md``.
     - row ``jitter`` at every corner, with each device's share printed by
       the model bench; the vco bench's rows; the ring core's own sign-off
   * - 37
     - The estimate referred only vbn's noise to the ring. vbp, set by the
       replica amplifier, moves the loads, and its noise adds nearly in
       phase with vbn's (94 and 85 Hz/√Hz at 1 MHz alone, 167 together).
     - medium
     - The ring's frequency gain to each of vbf, vbn and vbp is measured in
       one stepped transient at the lock point, the bias noise is the
       ``.noise`` output of their weighted sum, and the bench prints each
       device's share at 1 MHz. The replica is two ring half cells and its
       amplifier's pair 16/2, since the replica's tail then gave 27% of the
       bias noise.
     - row ``jitter``; ``tests/test_bias_chain.py``,
       ``tests/test_ring_netlist.py``
