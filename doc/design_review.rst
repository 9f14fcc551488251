Design review findings
======================

The design review of the plan, held before design work began, found the cases below. Each
row gives the failing case, its severity, the fix taken into the plan, and the test or run that
covers it. An item is open until the issue that lands its test has run it in CI. Work-order steps that have
no issue yet are named by their step in the plan's work order.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, and state
   * - R1
     - ngspice drops the tc1 and tc2 of res_xhigh_po, so a reference sized from the model
       card's TC moves by a factor of 2.0 over the nine corners
     - blocker
     - branch split taken from a simulated temperature sweep of the devices as ngspice
       evaluates them, and the sweep repeated with the card's TC restored
     - tests/test_resistor_tc.py (`make resistor-tc`) holds the TC that ngspice gives each
       trim unit at -40, 27 and 125 C on signoff's lines to the TC the reference was sized for
       (-123.6 and -13.4 ppm/K with their heads, the body flat); ref_temp repeats the sweep
       with a copy of the resistor that restores the card's tc1 and tc2, held by hand to the
       card's factor in tests/test_reference_sweeps.py (`make ref-temp`, Reference, Line and
       temperature); closed
   * - R2
     - a trim ladder in R2 alone scales only part of the current, so ss_m40 and ff_125 end
       near 4.7 % off after the one-point calibration
     - blocker
     - ganged ladders of the same drawn ratio in R1 and R2 take the same trim bits
     - codes 0 and 15 bracket the target at ss_m40, ff_m40 and ff_125 over 10 samples each,
       by 0.81 % at the nearest (`make calibration`, tests/test_calibration.py); the
       full-scale rows at every CI corner wait for dac10's static bench, step 8; open for that
   * - R3
     - one sample a period gives the spectrum of the codes, not of the held output, so
       49.2 dB reads as 53 dB
     - major
     - the transient is resampled at 32 points a period before the FFT
     - synthetic zero-order-hold records, step 9 (spectrum bench); open
   * - R4
     - a fault on a row still open fails the run instead of leaving it open
     - blocker
     - the locked pending list allows ``dac10:faults:*`` and ``dac10_ci:faults:*``, narrowed to one
       row a fault while the row is open and dropped while no fault is open
     - signoff lock passes with both rows dropped (issue 2); the first fault on an open row
       is step 8; open
   * - R5
     - a gradient bench that never reads the netlist, or one bound to cs_array, is refused
     - major
     - the bench belongs to dac10 and reads ownership from its netlist and positions from
       its GDS
     - gradient_inl measured on dac10, step 11; open
   * - R6
     - losing one unit of the trim ladder is absorbed by the one-point calibration
     - major
     - trim_segment loses the whole 8-unit segment of the R2 ladder
     - tests/test_calibrate.py keeps the absorbed one-unit loss as a listed case and shows a
       whole lost segment missing by more than 2 %; trim_segment caught on
       full_scale_corners waits for step 8; open for that
   * - R7
     - the quadratic gradient survives mirroring about both axes
     - minor
     - the switching sequence keeps the running quadratic sum near zero, checked before
       drawing
     - gradient bench at 0.3 LSB or less on the product, step 11; open
   * - R8
     - the output resistance follows M1's margin, and a 50 mV floor left ff_125 at 48.5 MOhm
     - minor
     - full-swing switch drive and a cascode bias that keeps M1 100 mV out of triode
     - rout bench with each device's margin at every corner (issue 2); the crossing run is
       step 12
   * - R9
     - separate DC solutions for each code cannot fit the static bench's time
     - minor
     - one ngspice session a sample, one DC sweep over a code index
     - static bench timed on dac10, step 8; open
   * - R10
     - the CI corners missed the corners where the full scale fails
     - major
     - the short form runs tt_27 and the four process and temperature extremes
     - the locked short form's corner list, held by signoff lock (issue 2), and the full table
       at each review
   * - R11
     - guard_removed aimed at a ring that did not exist yet
     - minor
     - guard_removed starts on the ring around cc_mirror and moves to cs_array with the tiler
     - structure check on the clean build and on the fault copies: guard_removed drops the
       ring of cc_mirror (issue 4) and guard_removed_array that of cs_array (issue 11), and
       signoff's faults check catches both in `.ci/run` on a clean clone
   * - R12
     - fault entries in the shared design file would aim at rows that only the short form has,
       and would add about 720 core-minutes to the full table
     - blocker
     - every [[fault]] entry lives in signoff/dac10_ci.toml only
     - `signoff validate` of signoff/dac10.toml and signoff/dac10_ci.toml passes with
       guard_removed, shield_removed and guard_removed_array in the short form only (issues 10
       and 11); the faults of the static rows come with step 8
   * - R13
     - a series ladder of 1, 2, 4 and 8 units spanning a ratio of 1.44 has a largest step of
       2.94 %, so 2.6 % steps end the range at -13.1 %
     - major
     - steps of at most 2.94 % and a calibration that also tries the neighbouring code
     - the calibration trims ref80u within 0.96 % at the five CI corners and 0.79 % at 10
       samples at tt_27, and codes 0 and 15 bracket the target (`make calibration`,
       Reference, Calibration); the full-scale rows wait for step 8; open for that
   * - R14
     - bench times scaled to 2,600 devices use the whole CI budget, and the build had no line
     - major
     - a build line, operating points saved as nodesets, benches that save only outputs
     - doc/budget.md measured from each CI log (issue 2 for the parts that exist); open
   * - R15
     - data that changes while the latches are transparent reaches the switches with skew,
       about 42 dB SFDR at 30 ps
     - major
     - data changes on the falling edge and is held while clk is high in every transient bench
     - the settle run of the extracted switch_matrix at ss_m40 (`make matrix-settle`, doc/switch_matrix.md)
       drives d so and finds the decoded data settled 1019 ps before the latches open at
       least; the carry and spectrum benches at ss_m40, step 9, are open
   * - R16
     - the yield constant covers one code, so the worst INL of all codes passes its bound
       with about 2.4 % probability, not 0.3 %
     - minor
     - the unit is sized for 0.5 LSB of INL, half the specification's limit, and the
       per-sample yield is derived from the number of samples that must all pass
     - a 4,000-array Monte Carlo of 1,024 units in the sizing tests (issue 3)

Second review
-------------

A second reading of the plan and the specification gave four more cases. Nothing was
simulated for them at the time, so each was checked here with the shortest run that could
show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, and state
   * - S1
     - with R2 from each amplifier input to vss, the reference can rest at a wrong current set
       by amplifier offset, current still flows, so a start-up branch that stops once the
       loop conducts lets it stay there, and a settling time measured against the run's own
       final current reads about 0 us
     - major
     - start-up turns off only once the PNPs conduct; the start-up bench measures settling
       against the static bench's reference current at that corner, with both signs of
       worst-case amplifier offset
     - the start-up compares the drop across R1 (Q8's emitter current times R1) with n VT ln 2
       and injects below it; the startup bench (benches/startup.sp) measures against the
       static solution at the same corner and code with both offset signs, and on the extracted
       ref80u settles at all five corners of the short form within 16.2 us from a discharged
       circuit, while a restart after a supply interruption fails the row (Reference,
       Start-up bench); the row is judged once dac10 is laid out; open for that
   * - S2
     - the rout bench drives Vb1 and Vb2 from bench sources, so a lower Vb2 in dac10 would
       cut M1's margin without any row seeing it
     - minor
     - drive unit_cell from Vb1 and Vb2 of the extracted dac10 at its calibrated trim code
       once dac10 exists
     - the rout bench takes Vb1 and Vb2 from the extracted ref80u and cc_mirror at the code
       that the calibration rule picks in the deck, and the row holds 418 MOhm at worst over
       the nine corners (Unit cell, Output resistance); dac10's own bias lines follow when it
       is laid out; closed for the reference
   * - S3
     - spectrum and carry benches at a fixed trim code run ss_m40 at about 8.9 mA, with more
       headroom than the trimmed part has
     - major
     - the spectrum, carry and macromodel benches run the calibration first, apply its
       code and print the full scale with each result
     - rule held on the pending rows of sfdr, carry_settle and macromodel_sfdr; the benches
       are steps 9 and 10; open
   * - S4
     - the tiler and decoders as first planned work at SEG 6 only: at SEG 7 cell k needs blocks
       past s = 63, at SEG 5 block 0 is too small for the binary units and the spare, and no
       row builds any SEG but 6
     - major
     - blocks of 2^(B-2) units a quadrant for every SEG, block 0 for the binary units and the
       spare, decoders split r = ceil(SEG/2) and c = floor(SEG/2)
     - cs_array, the decoder block and switch_matrix at SEG 4, 5 and 7 pass DRC and LVS, with
       the array check, the count of units on every drain net of the extracted cs_array and the
       structure check (`make seg-variants`); the code-to-cell check passes all 1024 codes at
       every SEG (`make code-check`); the gradient analysis runs at every SEG (doc/cs_array.md,
       doc/switch_matrix.md); dac10 itself is not built at any SEG, so
       veegrid:block:seg_variants stays open for it

Review of steps 4 to 7
----------------------

A reading of the plan before steps 4 to 7, with small probes on signoff's own model set-up,
gave five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, and state
   * - R17
     - VBE moves by about VT ln r as the trim scales the PNP current, so the VBE/R2 branch does
       not follow 1/r; a one-point trim at ss_125 lands 1.13 % high before rounding and up to
       2.6 % off after it
     - major
     - the calibration simulates code 8, the computed code and its neighbour toward the
       residual, and keeps the better
     - tests/test_calibrate.py with a stub current a/r + b ln(r)/r at 0.847 of the target,
       where the computed code alone is one off and the neighbour corrects it, and the
       calibration of ref80u at the CI corners and samples (`make calibration`); the
       full-scale rows at every CI corner wait for step 8; open for that
   * - R18
     - R1's bypass switches float near VBE, where a 10/0.15 nfet_01v8 measures 992 ohm at
       ss_m40, so the 7 to 8 step of R1 reaches 3.8 to 4.9 % and R1 is not monotonic
     - major
     - R1's switches sized for Ron I_PTAT at most 0.1 mV at ss_m40, and R2's ladder at its
       vss end
     - tests/test_trim_ladder.py holds the extracted R1 and R2 ladders, switches in, at the
       node voltages where they sit in the core at ss_m40 and ff_125: both rise at every code,
       largest steps 2.70 % (R1) and 2.78 % (R2) against 2.94 % (`make ladder-steps`)
   * - R19
     - the trimmed reference sits near 81.3 uA, not 80 uA, so a start-up check against 80 uA
       fails a correct start-up
     - minor
     - the start-up bench fails only a run that never comes within 1 % of the static current
       at that corner and code
     - the startup bench compares with the static solution's current at the same corner and
       code, found in the same deck (77.5 to 93.1 uA untrimmed at code 8), at the five corners of
       the short form with both offset signs (`signoff sim signoff/dac10_ci.toml startup`), and
       every corner settles; the row is judged once dac10 is laid out; open for that
   * - R20
     - at SEG 8 the MSB nets need 256 crossings of the array's centre line against about 200
       met3 tracks
     - minor
     - SEG runs from 4 to 7 and the tiler refuses any other value
     - tests/test_gradient.py: test_centre_line_crossings_against_met3_tracks counts the
       crossings for SEG 4 to 8, and test_drain_nets_fit_the_drawn_met3_tracks holds the drain
       nets to the 136 met3 tracks that the drawn cs_array has (131 at SEG 7, 258 at SEG 8);
       `make` refuses any SEG but 4 to 7 (issue 11)
   * - R21
     - the kit's other library file gives res_xhigh_po its TC and only about 4 % corners,
       while signoff's decks give no body TC and about 15 % corners, so a study on the other
       file sizes the reference against another resistor
     - minor
     - every simulation of the project's own takes its model lines from the deck that
       signoff writes for the same corner
     - the trim_ladder probe and tests read that header (issue 10); the resistor TC test
       passes on signoff's lines and fails on the other library (-1316.5 and -1378.7 ppm/K at
       tt), tests/test_resistor_tc.py

Findings from probes of the built parts
---------------------------------------

A probe of the structure check with broken rings of its own, drawn into copies of cc_mirror,
dummy_ring and abut_cc_mirror, found rings that it passed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, and state
   * - P1
     - the structure check passed five broken rings: licon on one side of the tap only, a
       device drawn outside the ring, a ring tied to vss by a label with no metal to the vss
       pin, a p-tap ring inside an n-well, and an abutment cell whose copies lost their rings
       because no abutment cell was listed
     - major
     - contact reach of 1.0 um for licon and mcon, every device inside a ring, ties counted
       only through drawn metal to a top-level pin, no tap in nwell or dnwell, and one list of
       ringed cells with their ring counts that `make` and the check both read
     - tests/test_structure.py (test_licon_on_one_side_only_fails and the reach cases,
       test_device_outside_the_ring_fails, test_ring_labelled_but_not_joined_to_the_pin_fails,
       test_ring_in_nwell_fails, test_abutment_copy_without_its_ring_fails) and
       tests/test_ring_list.py; guard_removed in `signoff run signoff/dac10_ci.toml`; closed
       when `.ci/run` passes on a clean clone
   * - P2
     - the latch closes on the falling edge of clk, the edge on which the data changes (R15), so
       the data path must reach the latch later than clk by the latch's hold time; the logic
       study moves the data a quarter period later to stand in for the decoder's delay, and
       nothing measures the hold time
     - major
     - the switch matrix keeps the clock path to every latch faster than the decoded data by
       at least the latch's hold time at ff_m40
     - the decoder block gives every data path 4 gates more than the clock's path (6 at SEG 7),
       counted in tests/test_decoder.py; the transient of switch_matrix at ss_m40 holds the
       setup side only, and no simulation measures the hold time at the fast corners; open
   * - P3
     - with clk high, one unit inverter on the latch's d cannot write a 1 against the keeper at
       ff_m40 and sf_27 (d stops near 0.78 V, q stays at 0.26 V), and the static bench relies
       on the latch following d with clk high
     - major
     - the switch cells drive d from two unit inverters in parallel
     - tests/test_switch.py (one inverter fails, two pass) and the open-latch check of `make
       switch-study` at seven corners (issue 12); whatever drives d later must meet the same
   * - P4
     - input a of nand2 and both inputs of nor2 cannot be contacted from above, since an mcon on
       their pads lands 0.01 um from the output's met1 against m1.2's 0.14 um
     - minor
     - the switch cells' row-column logic uses a new aoi21 cell
     - DRC and LVS of aoi21 and the switch cells in `signoff run signoff/dac10_ci.toml`
       (issue 12)
