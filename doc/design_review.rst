Design review findings
======================

Each finding is listed below with its fix and the test or run that covers
it. The rows come from the design review of the plan (R), a second review of
the plan (S), the reviews of Release 1 and of its fixes (T, U), random draws
after Release 1 (W), the review of the revised plan (V), the review of the
Release 2 work (X) and the reviews of the flip-flop plan and of its benches
(Y, Z). A key in the Status column is a row of ``signoff/pending``. The 3 ps
setup and hold bound is never widened, and the rule of S4 replaces the 6 ps
allowance of R2 and of the architecture plan (Release 2, Device budget for
cell timing).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 17 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The paper's form, fitted by its four steps, misses the 5% held-out
       bound near threshold at every geometry. ``sg13_lv_nmos`` 0.74/0.13 um
       is 59% low at VG = 0.60 V, VD = 0.125 V.
     - high
     - The paper's form is kept as the reference form. The written form adds
       a forward minus reverse numerator, a smooth VDsat, a ratio bridge and a
       fifth joint step, none of which adds a fitted parameter.
     - ``reports/extract-tt.md``, the ``extract`` spec rows run in CI by
       ``signoff run signoff/extract.toml``, and
       ``tests/test_review_cases.py::test_gate_threshold_is_step_one``
     - Built. A geometry that misses a bound is listed under
       ``extract:spec:lv_nmos_left_out`` or
       ``extract:spec:lv_pmos_left_out``.
   * - R2
     - A 5% change of NMOS current moves the ``sg13g2_dfrbp_1`` setup by
       17 ps at a 2.51 ns data slew, so a model that only just meets the
       device gate would miss 3 ps.
     - high
     - The inverter trip point and peak current are compared with PSP before
       any cell is characterised, and an arc class that misses 3 ps is left
       out and listed.
     - The ``ring`` spec rows (trip point and peak current of
       ``sg13g2_inv_1`` at five supplies) and ``reports/ring-tt.md``, then
       the setup sensitivity report and setup comparison of Release 2
     - Built. Arcs that miss are listed under ``arc:katto:`` and
       ``arc:sample_katto:``.
   * - R3
     - Doubling one master-latch transistor moves the fast-slew setup by
       +17.8 ps on XN8 but by only -0.5 ps on XN4 and +2.4 ps on XN6, inside
       3 ps.
     - medium
     - The fault doubles a forward-path master-latch transistor (XN8 or XP8)
       and re-simulates only the fast-slew point, where the clean model
       passes.
     - The ``master-latch`` ``[[fault]]`` entry of
       ``signoff/sample_katto.toml``
     - Built
   * - R4
     - Clock-to-output pushout is undefined for latch setup, latch hold and
       removal. In the ``sg13g2_dlhq_1`` setup_falling arc, Q rises 126 ps
       before GATE falls.
     - high
     - Each check kind has its own pass criterion, given in the user guide
       (Constraints, Latch and clock-gate benches).
     - ``tests/test_latch.py``: ``test_criterion_of_each_check`` and
       ``test_found_point_against_two_more_runs``
     - Built for the seven cells
   * - R5
     - ``sg13g2_dfrbp_1`` alone with full constraint tables and a 13-step
       bisection takes 67 to 145 min on 2 cores, against a 60 min CI.
     - high
     - A bracketed secant search seeded from a neighbouring point replaces
       the bisection, and the full tables come from ``make liberty`` only.
     - ``reports/ci-time.md``,
       ``tests/test_constraint.py::test_seeded_search_closes_in_few_runs``
       and ``tests/test_constraint.py::test_run_limit_is_an_error``
     - Built with Release 2
   * - R6
     - A 10-stage ring latches and the bench exits non-zero, so its fault
       counts as no catch on every CI run.
     - medium
     - The ring bench always prints the stage count, whether the ring
       oscillated and its edge count, and spec rows bound these figures.
     - The ``ring-ten-stages`` and ``ring-ten-stages-latches`` faults of
       ``signoff/ring.toml``, caught by the ``ring_stages`` and
       ``psp_ring_oscillates`` rows, and ``tests/test_ring.py`` (nine
       periods, a flat waveform)
     - Fixed for the ring bench. The inversion is open under
       ``r3:inversion``.
   * - R7
     - ``$SIGNOFF_NETLIST`` contains the kit's PSP cells, so a compact-model
       testbench that includes it runs PSP and the ring ratio is exactly 1.
     - high
     - The compact side of every testbench passes ``$SIGNOFF_NETLIST``
       through ``afring substitute``.
     - ``tests/test_ring.py::test_compact_side_runs_no_psp_instance`` and
       ``tests/test_substitute.py``
     - Fixed
   * - R8
     - ``[[rebuilt]]`` would hold the committed seven-cell library against
       the two-cell CI build, which fails on every landing.
     - medium
     - The CI sample has its own configurations and committed copy under
       ``liberty/sample/``, and ``make signoff-full`` signs off the full
       library.
     - The ``sample_psp`` and ``sample_katto`` configurations, each with a
       ``[[rebuilt]]`` entry against ``liberty/sample/``, run by ``make ci``
       (the run in ``reports/liberty-tt.md``)
     - Sample fixed (``sg13g2_inv_1`` and ``sg13g2_dfrbp_1``). The
       seven-cell configurations are open under ``psp:configuration`` and
       ``katto:configuration``.
   * - S1
     - The compact model has no body effect. PSP ``sg13_lv_nmos``
       0.74/0.13 um loses 10.5% of its current at VSB = 0.1 V.
     - high
     - A source-bulk run per geometry and a fitted body factor of the
       square-root law, applied as a VT shift (user guide, Body factor).
     - ``tests/test_review_cases.py::test_body_bias_moves_current`` (the
       deck ``tests/cases/body_bias.cir``), ``test_body_bias_against_psp``,
       ``test_body_shift_from_na_overshoots`` and the body rows of
       ``reports/extract-tt.md``
     - Fixed
   * - S2
     - The inversion would report any tt difference between the compact and
       the PSP ring frequency as a process shift.
     - high
     - Each compact ring frequency is scaled by the PSP to compact ratio at
       tt, so the PSP tt ring must return dVT = 0 and k_mu = 1.
     - Release 3
     - Not built. ``r3:inversion``
   * - S3
     - The joint refinement moves VT, which decides whether a held-out point
       is judged at 5% or 20%.
     - high
     - The gate and the step 5 weights take VGt from the step 1 VT, kept as
       ``gate_vt`` by ``extract.extract``.
     - ``tests/test_review_cases.py::test_gate_threshold_is_step_one``
     - Fixed
   * - S4
     - The architecture plan lets a setup or hold bound be widened to 6 ps
       for a class of arcs.
     - medium
     - No bound is widened. An arc class that misses 3 ps is left out of
       the compact library and listed with its error.
     - ``constraint.keeps`` and its tests in ``tests/test_constraint.py``
     - Built. Arcs that miss stand under ``arc:katto:`` with their worst
       point.
   * - T1
     - The written form was NaN at VD = 0 and NaN or divergent at VD < 0
       (5.8e11 A at VG = 0.2 V, VD = -1.2 V).
     - high
     - The bridge ratio has a floor of 1 uV of VD, and a negative VD
       exchanges source and drain.
     - ``tests/test_shape.py`` (VD = 0 and odd symmetry on a 27 by 27 grid)
     - Fixed
   * - T2
     - d ln I / dVG steps at the lower bridge edge, by 34% on
       ``lv_nmos_w0p74_l0p13`` at VD = 1.2 V.
     - medium
     - None yet. A Hermite fade was rejected because it breaks the shape
       check, and a fade that is both C1 and monotone is still needed.
     - ``tests/test_shape.py::test_slope_continuous_at_lower_bridge_edge``,
       a strict expected failure
     - Open. ``miss:bridge-gm-step``
   * - T3
     - Step 5 wrote negative delta on eight long PMOS geometries, so their
       current fell with VD.
     - medium
     - delta enters step 5 squared, and a set that fails the shape check is
       not written.
     - ``tests/test_shape.py``
     - Fixed
   * - T4
     - XN8 at doubled length needs ``lv_nmos_w0p74_l0p26``, then left out at
       5.26%, so the master-latch fault would stop the substitution.
     - high
     - Use XP8 unless 0.74/0.26 um is written first.
     - The ``master-latch`` ``[[fault]]`` entry, on XN8 at 0.74/0.26 um,
       which is written
     - Built
   * - T5
     - Nine geometries miss 5% at off-lattice points just above VT, for
       example a held-out 5.29% between fit points at 2.57% and 2.79% on
       ``lv_pmos_w1_l0p18``.
     - medium
     - Constrain ln I between fit points from fit points only, or change the
       lattice near VT. Spline targets were rejected (user guide, Reference
       form and written form).
     - The left-out rows with their measured errors
     - Open. ``extract:spec:lv_nmos_left_out``,
       ``extract:spec:lv_pmos_left_out``
   * - T6
     - The left-out rows covered any count of left-out geometries.
     - medium
     - The bench prints ``lv_nmos_left_out_listed`` and
       ``lv_pmos_left_out_listed``, and two spec rows require 1.
     - ``tests/test_listed.py`` and the spec rows in every CI run
     - Fixed
   * - T7
     - The refined VT that Release 2 plays back was stored as a magnitude.
     - low
     - The model file also holds ``signed_refined_vt``, and the Verilog-A
       agreement test covers the sign.
     - Release 2
     - Open, with ``r2:verilog-a``
   * - T8
     - Held-out points at 1.325 V lie 25 mV beyond the last fit point, and
       40 of 77 geometries have their worst above-threshold point there.
     - low
     - The user guide says so. The sweep grid is the specification's.
     - ``doc/guide.rst``
     - Stated
   * - T9
     - The Eq. 9 study does not resolve R (-6.0 +/- 5.7 ohm on NMOS
       W = 0.74 um), so vsat is biased.
     - low
     - The lines are reported as measured, with R not resolved.
     - ``reports/extract-tt.md`` and the user guide
     - Stated
   * - T10
     - The off current at VG = 0, VD = 1.2 V is off by +76% to +92% on short
       NMOS and -64% on long PMOS, below the gate's floor.
     - low
     - A leakage term or a fit floor that reaches VG = 0, chosen on fit
       points.
     - ``tests/test_review_cases.py::test_off_current``, a strict expected
       failure
     - Open. ``miss:off-current``
   * - T11
     - The saturation floor lowered the worst fit error by less than 1e-3,
       and a commit message named the written count, which is a gate result.
     - low
     - The change table prints both measures for every step, and the
       selection rule stays the worst weighted fit error.
     - ``doc/change_table.py``
     - Stated
   * - U1
     - A pending row such as ``extract:spec:lv_*_left_out_listed`` could
       waive the T6 guard.
     - medium
     - Both ``*_left_out_listed`` keys are accuracy keys, which CI refuses
       to waive.
     - ``tests/test_pending.py::test_listed_guard_cannot_be_waived``
     - Fixed
   * - U2
     - The guard compared names only, so an error that grew from 6.85% to
       30% passed.
     - medium
     - The guard also compares both errors and the shape faults.
     - ``tests/test_listed.py::test_errors_must_match_the_row``
     - Fixed
   * - U3
     - The row writer and the reader were never tested together, and the
       reader accepted ``xlv_nmos_...``.
     - low
     - The name is anchored to the row's device, and a test writes rows with
       ``left_out_rows`` and reads them back.
     - ``tests/test_listed.py``
     - Fixed
   * - U4
     - The exchange at negative VD moved the bulk with the source, 6.7%
       under PSP at VD = -0.1 V on ``sg13_lv_nmos`` 0.74/0.13 um.
     - medium
     - The exchange is kept and the body-bias term takes VSB from the
       exchanged source.
     - ``tests/test_review_cases.py::test_reverse_drain_voltage`` and
       ``tests/test_body.py::test_reverse_drain_takes_the_bulk_on_the_real_terminals``
     - Fixed
   * - U5
     - The squared-delta test asserted only delta >= 0, so it could not
       fail.
     - low
     - The test recovers a true delta of 0.01 from starts of 0 and -0.02.
     - ``tests/test_shape.py::test_refinement_recovers_delta_from_below_zero``
     - Fixed
   * - U6
     - The second derivative of the current flips sign at VD = 0
       (-4.66e-3 to +4.66e-3 S/V at VG = 1.2 V).
     - low
     - The user guide states it.
     - ``doc/guide.rst``
     - Stated
   * - W1
     - Random draws off the sweep grid found 22 of 65 written geometries
       past a bound, worst 7.7% on ``sg13_lv_nmos`` 0.42/5 um just above VT.
     - high
     - A band run after step 1 sweeps VG in 2.5 mV steps around VT and adds
       VD = 5, 10 and 15 mV.
     - The ``lv_*_band_points`` and ``lv_*_low_vd_points`` spec rows of
       ``signoff/extract.toml``, ``reports/extract-tt.md`` and
       ``tests/test_band.py``
     - Fixed. The geometries that miss stand under
       ``extract:spec:lv_nmos_left_out`` and
       ``extract:spec:lv_pmos_left_out``.
   * - V1
     - CI constraints of ``sg13g2_dfrbp_1`` at four grid corners take 35 to
       125 min against a 15 min line.
     - high
     - CI takes one constraint point per table kind at the fast corner.
     - Release 2: ``reports/ci-time.md``
     - Built
   * - V2
     - The 5% device gate cannot hold 3 ps of setup at the 2.51 ns data
       slew, where 1 mV of trip point costs 3.5 ps.
     - high
     - The trip point is reported against a 1 mV stretch row, and a
       slow-slew point that misses 3 ps is a listed miss.
     - The ``inverter_trip_point`` stretch row of ``signoff/ring.toml``,
       ``reports/ring-tt.md`` and the setup comparison of Release 2
     - Reported, ``miss:trip-point`` at 1.08 V. Slow-slew arcs that miss
       stand under ``arc:katto:``.
   * - V3
     - The rows VD = 5, 10 and 15 mV were all held out, so no fit step could
       correct them.
     - high
     - VD = 10 mV is a fit row on the band's lattices, and 5 and 15 mV stay
       held out.
     - ``tests/test_band.py::test_ten_millivolt_row_on_its_lattices``, the
       ``lv_*_low_vd_points`` spec rows and ``reports/extract-tt.md``
     - Fixed
   * - V4
     - The unbiased threshold graded body-biased points, and the band did not
       reach the onset of conduction at VD = 1.2 V.
     - medium
     - The band reaches VT - 150 mV, and each VSB row gets its own step 1
       threshold.
     - ``tests/test_band.py::test_band_edges`` and
       ``reports/extract-tt.md``
     - Fixed.
       ``tests/test_body.py::test_rows_are_graded_by_their_own_threshold``
       covers the VSB thresholds.
   * - V5
     - The ring configuration was not in ``make ci``, and two inverted
       supplies were under no row.
     - medium
     - ``make ci`` runs ``ring.toml`` at all five supplies, and the solver is
       proved by recovering a known shift.
     - ``make ci`` on ``signoff/ring.toml`` (``reports/ring-tt.md``), then
       the recovery test of Release 3
     - Ring fixed. The inversion is open under ``r3:inversion``.
   * - V6
     - A plain VT shift misses 5% above threshold (9% to 10%) and 20% below
       (27% to 38%) at VSB = 0.5 V on every cell geometry.
     - high
     - The gate stays at VSB = 0, and the body-biased rows are reported
       against stretch rows (user guide, Body factor).
     - The ``lv_*_body_*`` stretch rows and the ``lv_*_body_points`` rows of
       ``signoff/extract.toml``, and ``reports/extract-tt.md``
     - Reported for ``sg13_lv_nmos`` and ``sg13_lv_pmos`` in
       ``reports/extract-tt.md`` (user guide, Body factor)
   * - X1
     - The ring report gave 2.5 points of the period error to the current
       and -2.2 to the charges at 1.2 V, while the supply charge per period
       was off by only +0.04%.
     - medium
     - The charges' part is taken from the supply charge per period
       (user guide, Ring and inverter transfer).
     - ``tests/test_ring.py::test_split_by_hand``,
       ``test_supply_charge_per_period`` and ``reports/ring-tt.md``
     - Fixed
   * - X2
     - Leakage counted the supply alone and left out the gate current from
       the input driver (25.4 pW of PSP's 79.5 pW on ``sg13g2_inv_1``).
     - medium
     - Leakage is the power of every source, and the compact model's
       missing gate current is a listed miss.
     - ``tests/test_bench.py::test_leakage_from_every_source`` and the
       leakage items of both sample configurations
     - Fixed for the measurement. ``miss:gate-leakage``
   * - X3
     - The input capacitance over the whole run holds the Miller charge,
       3.75 fF on ``sg13g2_inv_1`` against the kit's 2.87 fF.
     - medium
     - Capacitance is the mean of the charge to the 50% crossing and over
       the edge (2.93 fF on ``sg13g2_inv_1``), and the tables take a real
       driver's edge; port paths within 6.74%, pipelines within 4.02%.
     - ``tests/test_bench.py::test_pin_capacitance_by_hand``, the port
       paths of the bench ``paths`` (``reports/paths-tt.md``)
     - Fixed
   * - X4
     - The user guide said that the reverse-VD exchange moves the bulk with
       the source, and the R2 row named ``r2:trip-point``.
     - low
     - Both corrected.
     - ``doc/guide.rst``, this table
     - Fixed
   * - X5
     - Forward body bias is neither fitted nor held out, with errors up to
       10.5% on ``sg13_lv_nmos`` 0.74/0.13 um.
     - low
     - The user guide states these cases. Held-out forward-bias rows are
       left for a later change.
     - ``doc/guide.rst`` (Body factor)
     - Stated
   * - Y1
     - The slow hold of ``sg13g2_dfrbp_1`` was off by -9.52 ps (stored 1)
       and -4.94 ps (stored 0), mostly from XP8 and XN8 turning on below
       threshold.
     - high
     - A cell-region figure with a 5% stretch row, and model changes with no
       fitted parameter per geometry judged by the constraint comparison.
     - The cell-region figure of ``afring extract`` (spec rows
       ``lv_nmos_cell_region`` and ``lv_pmos_cell_region`` of
       ``signoff/extract.toml``, ``tests/test_cell_region.py``), the change
       table of ``doc/cell_changes.py``, the constraint tables of
       ``sg13g2_dfrbp_1`` in ``reports/liberty-tt.md`` (written by
       ``make liberty``) and the ``arc:katto:sg13g2_dfrbp_1/...`` rows of
       ``signoff/pending``
     - Built. No change was adopted, and the slow hold stays a listed arc
       (user guide, Cell region).
   * - Y2
     - The characteriser left out an arc that missed before the compare
       bench ran, so with XN8 doubled (+16.99 ps)
       ``setup_points_over_bound`` stayed at 0.
     - high
     - The fault is caught by the setup arc being left out on the stored 1,
       and an arc is kept only when its difference plus 0.5 ps is within
       3 ps.
     - The ``master-latch`` fault of ``signoff/sample_katto.toml``, whose
       command ``python3 -m afring constraints`` must print the
       ``setup_rising`` arc as left out, the locked row
       ``compact_setup_points_compared``, and
       ``tests/test_constraint.py::test_keep_rule_just_past_two_and_a_half``
     - Built
   * - Y3
     - With XP8 exact, the rising slow hold still misses by -3.84 ps, of
       which -2.56 ps comes from the input stack above the rail.
     - medium
     - The window reaches VGt = -0.25 V and the figure contains the rows at
       VSB = 0.1 and 0.2 V. The rising slow hold is a listed miss.
     - ``tests/test_cell_region.py::test_region_edges``,
       ``test_cell_region_point_by_hand`` and the listed arcs of
       ``signoff/pending``
     - Built. The rising slow hold stays a listed arc of
       ``sg13g2_dfrbp_1``.
   * - Y4
     - Keeping a change only if the gate still passes lets held-out points
       choose it, and ``sg13g2_dfrbp_2`` shares the master-latch devices of
       ``sg13g2_dfrbp_1``.
     - medium
     - Changes are chosen on fit points, and the unseen check is
       ``sg13g2_sdfbbp_1``, the latches and the clock gate.
     - The change table of the user guide (Cell region), generated by
       ``doc/cell_changes.py`` with the slow-slew hold and setup of
       ``sg13g2_dfrbp_1``, and ``tests/test_change_table.py``
     - Built. ``sg13g2_dfrbp_2`` counts among the cells the changes are
       chosen on, and ``sg13g2_sdfbbp_1``, the latches and the clock gate
       are the check.
   * - Y5
     - The hold was labelled by the stored value, so an exchange of the two
       hold tables (-21.97 ps and -43.65 ps at the fast corner) would pass.
     - medium
     - The benches name each table by the transition of the constrained pin.
     - ``tests/test_constraint.py::test_hold_rise_constraint_is_data_rising_after_the_clock``
       (PSP runs 1 ps either side of the committed hold ``rise_constraint``)
     - Built
   * - Y6
     - One-point tables had no neighbour to seed the search, so every search
       took 14 to 17 runs (about 87 s for PSP), and the compare bench and
       the fault had no CI line.
     - medium
     - PSP searches are seeded from the committed sample and compact ones
       from PSP. The compare bench has a 6 min line and the faults 8 min, 58
       minutes in all.
     - ``reports/ci-time.md``,
       ``tests/test_constraint.py::test_seeded_search_closes_in_few_runs``
       and ``reports/liberty-tt.md``
     - Built
   * - Z1
     - The committed compact sample predated the 1.35 leakage rule, and the
       inverter (ratio 0.72) and 7 flip-flop states miss it.
     - high
     - Both sample libraries were written again, and ``miss:gate-leakage``
       names both cells.
     - ``make liberty-sample-update`` at commit 1233bf9,
       ``tests/test_bench.py::test_leakage_bound_either_way`` and the
       ``rebuilt`` check of ``sample_katto``
     - Built. ``miss:gate-leakage`` lists the compact leakage of both
       cells (inverter ratio 0.72).
   * - Z2
     - The halved-step test of the RESET_B pulse measured the wrong crossing
       of Q.
     - medium
     - The test measures the first crossing of Q after the checked edge.
     - ``tests/test_constraint.py::test_halved_time_step``
     - Built
   * - Z3
     - The user guide said that halving the step moved no delay at the
       corners of the grid, but the test ran two corners and the clock arcs
       only.
     - low
     - The test runs a clear arc too, and the guide names the two corners.
     - ``tests/test_bench.py::test_flip_flop_halved_time_step``
     - Built
   * - Z4
     - The user guide and ``afring characterise`` help named the old
       ``arc:afring_katto_tt:`` rows.
     - low
     - Both corrected.
     - ``doc/guide.rst``, ``python3 -m afring characterise --help``
     - Built
   * - Z5
     - Any "timestep too small" failed a run, and nothing checked that a
       transient reached its stop time.
     - low
     - The runner accepts a run given up within one maximum step of the
       stop time and fails a shorter one.
     - ``tests/test_sequence.py::test_time_step_too_small_at_the_stop_time``,
       ``tests/test_sequence.py::test_written_time_short_of_the_stop_fails``
     - Built
   * - Z6
     - A 1.5 mV fit row moved compact setup and hold of ``sg13g2_dllrq_1``
       at 2.51 ns slews to +4.12 and -4.00 ps.
     - high
     - Fit row undone; rows under 5 mV judged apart.
     - ``make constraints-slow`` (``reports/liberty-tt.md``)
     - Fixed; ``r1:gate-low-vd`` lists 11 geometries.

The rows below come from the review of the plan as revised with the package
layout and the timed paths (design review of the plan, Review of the
timed-path and ring-inversion plan).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 17 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P2
     - ``make ci`` ran only the extraction, the ring and the two samples, so
       the timed paths, SDF, mapping and Release 3 would gate nothing, and
       the full-library configurations have no input in a clean clone.
     - high
     - ``make ci`` builds what the CI configurations judge and runs signoff
       whole on each of them, ``paths`` included. ``psp`` and ``katto`` run
       only under ``make signoff-full``, and a missing input fails with its
       name.
     - The CI log of ``.ci/run``, which shows every configuration with its
       verdict (``reports/ci-time.md``). ``invert``, ``predicted_ff`` and
       ``predicted_ss`` are not built yet.
     - ``r3:inversion``, ``r3:proof-ff``, ``r3:proof-ss``,
       ``psp:configuration``, ``katto:configuration``
   * - P3
     - ``report_checks`` without ``-unconstrained`` prints "No paths found"
       at a pin whose setup arc is left out, so a listed constraint miss
       would fail a timed path.
     - high
     - Arrivals are read with ``-unconstrained``.
     - ``tests/test_sta.py::test_arrival_needs_no_setup_arc``, which deletes
       the ``setup_rising`` arc of D from a copy of the compact sample library
       and gets the same arrivals at ``r2/D``
     - Built
   * - P4
     - An ideal clock takes its slew from ``set_clock_transition`` (0 by
       default), so every CLK to Q would be read at 0 ps against an 18.6 ps
       ramp.
     - high
     - ``set_propagated_clock`` with ``set_input_transition`` at the ramp's
       slew, and arrivals measured from the CLK port.
     - The ``paths`` bench of ``signoff/paths.toml`` (``psp_path_error`` and
       ``compact_path_error``) and
       ``tests/test_sta.py::test_inverter_arrival_matches_hand_interpolation``.
       The gated register lands with ``designs/gated.v``.
     - ``r2:timed-paths`` (narrowed to the seven cells)
   * - P5
     - ``write_sdf`` keeps three digits of a 1 ns unit and ``report_checks``
       two, so the 0.1 ps SDF round trip fails on every path of several
       stages.
     - high
     - ``write_sdf -digits 6`` and reports at six digits.
     - The ``sdf_difference`` row of ``signoff/paths.toml`` and
       ``tests/test_sta.py::test_sdf_round_trip``
     - Built
   * - P6
     - The predicted libraries hold no flip-flop in CI, and a library
       without one cannot map the counter.
     - medium
     - ``sg13g2_inv_1`` only in the predicted CI libraries, and an
       inverter-only design is mapped onto them.
     - ``tests/test_sta.py::test_counter_needs_a_flip_flop``, which refuses
       the counter on a library without a flip-flop. The inverter-only
       mapping lands with the predicted libraries.
     - ``r3:proof-ff``, ``r3:proof-ss``
   * - P9
     - After the layout change the plan still named flat file paths, stages
       would import the pending module from above, and the fault patches sat
       outside ``tests/cases/``.
     - low
     - The plan's paths were renamed, ``afring/cli.py`` writes the pending
       rows from what each stage returns, and the patches moved to
       ``tests/cases/faults/``.
     - ``tests/test_layers.py::test_layers_contract`` (the import-linter
       contracts of ``pyproject.toml``: ``layers`` with cli above cell above
       device above spice, and ``acyclic_siblings`` against import loops),
       which a planted upward import and a planted ``measure`` to ``delay``
       loop must break
       (``tests/test_layers.py::test_planted_import_breaks_a_contract``),
       and ``tests/test_layers.py::test_no_stage_imports_pending``
     - Built
   * - P10
     - The plan's fault table called the +3.13 ps stored-0 shift of the
       master-latch fault "inside the keep margin", which is false under
       the keep rule.
     - low
     - The fault is caught by the ``setup_rising`` arc being left out on the
       stored 1 alone (Y2).
     - The ``master-latch`` fault of ``signoff/sample_katto.toml`` and
       ``tests/test_constraint.py::test_keep_rule_just_past_two_and_a_half``
     - Built
