Design review findings
======================

This table keeps every finding of the design review of the plan (R1 to R8),
the four cases of a second review of the plan (S1 to S4), the findings of
a review of the changes that Release 1 made to the plan (T1 to T11), those
of a further review of the fixes for T1, T3 and T6 (U1 to U6), the random
draws after Release 1 (W1), the review of the revised plan (V1 to V6), a
review of the Release 2 work on the band run, the body factor, the Verilog-A
model, the ring and the sample characteriser (X1 to X5), the review of the
flip-flop plan after Release 2 on the inverter (Y1 to Y6) and a review of the
flip-flop benches as built (Z1 to Z5).
The review of the fixes covered the additions to the written form, the fit
floor, the fixed gate threshold, the step 5 sequence, Cox, the narrowed
pending list and the PMOS sign row, and each of its cases was measured on the
extraction at tt. Each row names the test or run that covers the finding, or
the release that will build it.
The keys in the Status column are rows of ``signoff/pending``.

The project's own extraction confirms R1. As measured by ``afring extract`` at
tt (the run in ``reports/extract-tt.md``), the reference form's worst held-out
error above threshold is 53% to 61% on every swept geometry, so the paper's
form on its own misses the 5% bound by more than a factor of ten.

Note that the 3 ps setup and hold bound is never widened in this project.
The 6 ps allowance in the design review of the plan (R2) and in the architecture
plan (Release 2, Device budget for cell timing) is replaced by the rule of S4.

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
       is 59% low at VG = 0.60 V, VD = 0.125 V, and 0.42/0.13 um is 35% low
       at VG = 0.625 V, VD = 25 mV. A parameter-free best line of Eq. 11
       still misses by 6.9% to 8.1% at VGt = 0.06 to 0.12 V, and a bridge
       built on PSP's own end values misses by 7.4% to 12.9%.
     - high
     - The paper's form is kept and reported as the reference form. The
       written form keeps the eight parameters, the regions and the bridge.
       It adds a forward minus reverse numerator, a smooth VDsat and a ratio
       bridge, none of which is fitted, and a fifth joint step weighted by
       the bounds. Held-out points choose nothing, and the gate is unchanged.
     - ``reports/extract-tt.md`` (held-out histograms of both forms for each
       region), the ``extract`` spec rows run in CI by
       ``signoff run signoff/extract.toml``, and
       ``tests/test_review_cases.py::test_gate_threshold_is_step_one`` (the
       written form and step 5 recover their own synthetic data)
     - Written form built. A geometry whose written form misses a bound is
       left out and listed with its measured errors under
       ``extract:spec:lv_nmos_left_out`` or
       ``extract:spec:lv_pmos_left_out``.
   * - R2
     - A 5% change of NMOS current moves the ``sg13g2_dfrbp_1`` setup by
       17 ps at a 2.51 ns data slew and by 4 ps at 18.6 ps slews. A model
       that only just meets the device gate would miss the 3 ps bound, and
       the master-latch fault would have no passing item to break.
     - high
     - The device budget for cell timing is derived from the measured
       sensitivity (about 1% of current near VDD/2). The inverter trip point
       and peak current are compared with PSP before any cell is
       characterised. An arc class that misses 3 ps is left out and listed.
     - The ``ring`` spec rows (trip point and peak current of
       ``sg13g2_inv_1`` at five supplies, ``reports/ring-tt.md``); Release 2:
       setup sensitivity report and setup comparison
     - Trip point and peak current fixed. Every compact setup and hold point
       of the seven cells is compared with PSP before writing, and the arcs
       that miss are listed under ``arc:katto:`` and ``arc:sample_katto:``
   * - R3
     - The doubled-length fault depends on the transistor chosen. At the
       fastest slews XN8 moves setup by +17.8 ps and XP4 by +10.0 ps, but
       XN4 (master transmission gate) moves it by only -0.5 ps and XN6 by
       +2.4 ps, both inside 3 ps.
     - medium
     - The fault doubles a forward-path master-latch transistor (XN8 or XP8)
       and is caught at the fast-slew point, where the clean model passes.
       Its build re-simulates that point only.
     - The ``master-latch`` ``[[fault]]`` entry of
       ``signoff/sample_katto.toml``
     - Built
   * - R4
     - Clock-to-output pushout is undefined for latch setup, latch hold and
       removal. In the ``sg13g2_dlhq_1`` setup_falling arc, Q rises 126 ps
       before GATE falls, so the delay is negative. In a passing hold or
       removal the output does not move at all.
     - high
     - Each check type has its own pass criterion. Flip-flop setup, hold and
       recovery use pushout. Latch setup uses data-to-output pushout and the
       stored value. Latch hold, removal and clock-gating hold use a 10%
       glitch bound on the stored output.
     - ``tests/test_latch.py``: ``test_criterion_of_each_check``, a case
       just past each criterion's limit on made-up waveforms, and one PSP
       point of every check kind of the latches and the clock gate run again
       at the found value and 0.25 ps before it
       (``test_found_point_against_two_more_runs``)
     - Built for the seven cells
   * - R5
     - ``sg13g2_dfrbp_1`` alone, with both model sets, full 4x4 constraint
       tables and a 13-step bisection, takes 67 to 145 min on 2 cores
       against a 20 min line and a 60 min CI. A cheaper 10 ps time step
       moved the Q crossing by 0.45 ps.
     - high
     - A bracketed secant search, seeded from the neighbouring point and
       limited in run count, replaces the bisection. CI characterises a
       sample with constraints at the four corners of the grid, and the full
       tables come from ``make liberty``. The time step is chosen so that a
       change moves no crossing by more than 0.1 ps.
     - ``reports/ci-time.md`` (each CI step timed on two workers). The search
       tests come with Release 2.
     - Search not built (Release 2)
   * - R6
     - A 10-stage ring latches, every period measure fails and the testbench
       exits non-zero. Because signoff counts a crash as no catch, the fault
       entry would fail on every CI run.
     - medium
     - The ring testbench and the inversion always print the stage count,
       whether the ring oscillated and its edge count. Spec rows bound these
       figures.
     - The ``ring-ten-stages`` and ``ring-ten-stages-latches`` faults of
       ``signoff/ring.toml``, which the ``ring_stages`` and
       ``psp_ring_oscillates`` rows catch while the bench prints 0;
       ``tests/test_ring.py`` (nine periods, a flat waveform)
     - Fixed for the ring bench. The inversion prints the same figures when
       it is built (``r3:inversion``)
   * - R7
     - Under signoff, ``$SIGNOFF_NETLIST`` contains the kit's PSP cells, so a
       compact-model testbench that includes it runs PSP. The ring comparison
       then gives a ratio of exactly 1, and the inversion's Jacobian is zero.
     - high
     - The compact-model side of every testbench passes
       ``$SIGNOFF_NETLIST`` through ``afring substitute``.
     - ``tests/test_ring.py::test_compact_side_runs_no_psp_instance`` and
       ``tests/test_substitute.py``
     - Fixed
   * - R8
     - ``[[rebuilt]]`` would hold the committed seven-cell library against
       the two-cell CI build. That fails on every landing, or forces CI to
       build all seven cells (about 7.4 hours on 2 cores).
     - medium
     - The CI sample has its own configurations and its own committed copy
       under ``liberty/sample/``. The full library has separate
       configurations, signed off by ``make signoff-full``.
     - The ``sample_psp`` and ``sample_katto`` configurations, each with a
       ``[[rebuilt]]`` entry against ``liberty/sample/``, run by ``make ci``
       (the run in ``reports/liberty-tt.md``)
     - Sample fixed (``sg13g2_inv_1``). The seven-cell configurations are
       open under ``psp:configuration`` and ``katto:configuration``
   * - S1
     - The compact model has no body effect, and every sweep ties source to
       bulk. PSP ``sg13_lv_nmos`` 0.74/0.13 um at VGS = 0.66 V and
       VDS = 0.6 V loses 10.5% of its current at VSB = 0.1 V, so the case
       holds.
     - high
     - A source-bulk run per geometry (VSB = 0.1 to 0.6 V) and a body factor
       gamma of the square-root law, fitted on the rows 0.2, 0.4 and 0.6 V
       with the eight parameters held, applied as a VT shift in the written
       form and the Verilog-A model. The suggested shift from the NA solved
       from eta predicts -29.7% at the same point against the -10.5% of PSP,
       because eta also carries short-channel effects, so it is not used.
       The fitted factor gives -11.0% there.
     - ``tests/test_review_cases.py::test_body_bias_moves_current`` (the deck
       ``tests/cases/body_bias.cir``), ``test_body_bias_against_psp`` and
       ``test_body_shift_from_na_overshoots``; the body rows of the run in
       ``reports/extract-tt.md``
     - Fixed
   * - S2
     - The inversion solves dVT and k_mu on compact-model ring runs, so any
       difference between the compact and PSP ring frequency at tt would be
       reported as a process shift. The ring period alone is only held to
       10%.
     - high
     - Before solving, each compact ring frequency is multiplied by the tt
       ratio of PSP to compact frequency at that supply. The PSP tt ring
       must then return dVT = 0 and k_mu = 1.
     - Release 3
     - Not built. ``r3:inversion``
   * - S3
     - The joint refinement moves VT, and VT decides whether a held-out
       point is judged by the 5% or the 20% bound. The fit could therefore
       move points from the 5% region into the 20% one.
     - high
     - The gate and the step 5 weights take VGt from the step 1 VT (the
       maximum-gm tangent on the PSP sweep at VD = 20 mV). This VT is fixed
       for each geometry before the refinement, and ``extract.extract``
       keeps it as ``gate_vt``.
     - ``tests/test_review_cases.py::test_gate_threshold_is_step_one``. On
       synthetic data the refined VT is 0.3500 V against a gate VT of
       0.3662 V, and the held-out VGt follows the gate VT.
     - Fixed
   * - S4
     - The architecture plan lets a setup or hold bound be widened to 6 ps
       for a class of arcs.
     - medium
     - The 3 ps bound holds at every setup and hold table point. An arc
       class that misses it is left out of the compact library and listed
       with its error. No bound is widened.
     - ``constraint.keeps`` and its tests in ``tests/test_constraint.py``
     - Built. Arcs that miss stand under ``arc:katto:`` with their worst
       point
   * - T1
     - The written form was NaN at VD = 0 for VGt >= -2/beta, because the
       bridge ratio became ln(0/0), and NaN or divergent at VD < 0
       (5.8e11 A at VG = 0.2 V, VD = -1.2 V). A settled static cell holds
       its conducting transistors at VDS = 0.
     - high
     - The bridge ratio is taken at no less than 1 uV of VD, and a negative
       VD exchanges source and drain, so the current is zero at VD = 0 and
       odd in VD.
     - ``tests/test_shape.py``: zero current and a finite I/VD at VD = 0,
       and odd symmetry on a 27 by 27 grid
     - Fixed
   * - T2
     - d ln I / dVG steps at the lower bridge edge, because the smoothstep
       gives a continuous slope only at the upper edge. On
       ``lv_nmos_w0p74_l0p13`` at VD = 1.2 V, gm falls from 7.73e-5 S to
       5.12e-5 S across the edge (34%).
     - medium
     - A Hermite fade that starts at the Eq. 14 slope removes the step and
       adds no parameter. It was tried and rejected, because it lets the
       current of the test set of ``tests/test_shape.py`` fall with VG at
       VD = 5 mV. A fade that is both C1 and monotone is still needed.
     - ``tests/test_shape.py::test_slope_continuous_at_lower_bridge_edge``,
       a strict expected failure
     - Open. ``miss:bridge-gm-step``
   * - T3
     - Step 5 wrote negative delta on eight long PMOS geometries, so the
       current fell with VD (gds/I down to -0.082 /V). theta and b also
       turned negative on a few short devices, which the plan expected.
     - medium
     - delta enters step 5 as the square of its variable, and a set whose
       current falls with VD or fails to rise with VG on a 5 mV grid up to
       1.4 V is not written.
     - ``tests/test_shape.py``: the shape check refuses delta = -0.002 and
       step 5 returns delta >= 0 from a negative start
     - Fixed
   * - T4
     - XN8 of ``sg13g2_dfrbp_1`` at doubled length needs
       ``lv_nmos_w0p74_l0p26``, which is left out at 5.26% above
       threshold, so the planted master-latch fault would stop the
       substitution, which is no catch.
     - high
     - Use XP8 (``lv_pmos_w1_l0p26``, written) once its setup shift is
       measured at the fast-slew point, unless 0.74/0.26 passes first.
     - The ``master-latch`` ``[[fault]]`` entry, on XN8 at 0.74/0.26 um,
       which is written
     - Built
   * - T5
     - The held-out misses above threshold are bulges between lattice
       points just above VT. Every one of the nine geometries that miss
       5% misses at an off-lattice VG with VGt from +0.001 to +0.026 V (for
       example fit points at 2.57% and 2.79% around a held-out 5.29% on
       ``lv_pmos_w1_l0p18``). Step 5 is converged there.
     - medium
     - Constrain ln I between fit points with information from fit points
       only, or change the plan's lattice near VT. Mid-lattice targets from
       a spline of the fit points of each VD row were tried and rejected:
       on the written form's own synthetic data they raise the worst
       weighted fit error from 0.003 to 0.235, and they would make the gate
       measure the model against a spline.
     - The left-out rows with their measured errors
     - Open. ``extract:spec:lv_nmos_left_out``,
       ``extract:spec:lv_pmos_left_out``
   * - T6
     - The left-out rows covered any count of left-out geometries, so a
       change that left out many more would still sign off as OPEN.
     - medium
     - The bench prints ``lv_nmos_left_out_listed`` and
       ``lv_pmos_left_out_listed``, 1 only when the left-out geometries are
       exactly those that the committed rows name, and two spec rows of
       ``signoff/extract.toml`` require 1. CI never rewrites the rows.
     - ``tests/test_listed.py`` and the spec rows in every CI run
     - Fixed
   * - T7
     - The sign row checks only the step 1 VT. The refined VT that Release 2
       plays back was stored as a magnitude.
     - low
     - The model file also holds ``signed_refined_vt``. The Verilog-A
       agreement test of Release 2 covers the type sign.
     - Release 2
     - Open, with ``r2:verilog-a``
   * - T8
     - Held-out points at 1.325 V lie 25 mV beyond the last fit point, so
       they are not between fit points, and 40 of 77 geometries have their
       worst above-threshold point on that edge.
     - low
     - The user guide says so. The sweep grid is the specification's.
     - ``doc/guide.rst``
     - Stated
   * - T9
     - The Eq. 9 study does not resolve R (for example -6.0 +/- 5.7 ohm on
       NMOS W = 0.74 um). The length dependence went into mu0 (0.70 times
       at L = 0.13 um against 5 um), so vsat is biased.
     - low
     - Report the lines as measured and say that R is not resolved.
     - ``reports/extract-tt.md`` and the user guide
     - Stated
   * - T10
     - The off current at VG = 0, VD = 1.2 V is off by +76% to +92% on
       short NMOS and -64% on long PMOS. It lies below the gate's floor, but
       Release 2 reports leakage from it.
     - low
     - A leakage term or a floor of the fit domain that reaches VG = 0,
       chosen on fit points, before Release 2 writes leakage.
     - ``tests/test_review_cases.py::test_off_current``, a strict expected
       failure
     - Open. ``miss:off-current``
   * - T11
     - The saturation floor lowered the worst fit error over all geometries
       by less than 1e-3 and was argued from the worst at L = 0.13 um, and a
       commit message named the written count, which is a gate result.
     - low
     - The change table prints both measures for every step. Held-out
       points never enter a fit, and the selection rule stays the worst
       weighted fit error.
     - ``doc/change_table.py``
     - Stated
   * - U1
     - A pending row such as ``extract:spec:lv_*_left_out_listed`` could
       waive the T6 guard: signoff then reported OPEN and ``afring pending``
       passed.
     - medium
     - Both ``*_left_out_listed`` keys are accuracy keys, so CI refuses a
       row that covers them.
     - ``tests/test_pending.py::test_listed_guard_cannot_be_waived``
     - Fixed
   * - U2
     - The guard compared names only, so a left-out geometry whose error
       grew from 6.85% to 30% kept the figure at 1.
     - medium
     - The guard also compares both errors (within the rounding of the
       row) and the shape faults of every left-out geometry.
     - ``tests/test_listed.py::test_errors_must_match_the_row``
     - Fixed
   * - U3
     - The row writer and the guard's reader were never tested together,
       and the reader accepted ``xlv_nmos_...`` and names of the other
       device.
     - low
     - The name is anchored and must belong to the row's device. A test
       writes rows with ``left_out_rows`` and reads them back.
     - ``tests/test_listed.py``
     - Fixed
   * - U4
     - The exchange of source and drain at negative VD moves the bulk with
       the source, while in the sweeps and the cells the bulk stays on the
       original rail. On ``sg13_lv_nmos`` 0.74/0.13 um at VG = 0.6 V the
       written form is 6.7% under PSP at VD = -0.1 V.
     - medium
     - Keep the exchange. The body-bias term of S1 must take VSB from the
       exchanged source and cover forward bias down to about -0.3 V.
     - ``tests/test_review_cases.py::test_reverse_drain_voltage`` (+0.4%
       against PSP at VD = -0.1 V with the body factor) and
       ``tests/test_body.py::test_reverse_drain_takes_the_bulk_on_the_real_terminals``
     - Fixed
   * - U5
     - The test of the squared delta asserted only delta >= 0, which the
       square guarantees, so it could not fail.
     - low
     - The test now recovers a true delta of 0.01 from starts of 0 and
       -0.02.
     - ``tests/test_shape.py::test_refinement_recovers_delta_from_below_zero``
     - Fixed
   * - U6
     - The exchange gives a continuous current and gds at VD = 0, but the
       second derivative flips sign there (-4.66e-3 to +4.66e-3 S/V at
       VG = 1.2 V), which a Gummel symmetry test would show.
     - low
     - The user guide states it. DC and Newton convergence need only
       continuous first derivatives.
     - ``doc/guide.rst``
     - Stated
   * - W1
     - Random draws of bias points that the project never sweeps, run with
       PSP against the written sets of Release 1, found 22 of 65 written
       geometries past a bound: 17 long ``sg13_lv_nmos`` sets in saturation
       just above the step 1 VT (worst 7.7% on 0.42/5 um at VG = 0.251 V,
       VD = 0.87 V), 3 ``sg13_lv_pmos`` sets near threshold at ``|VD|``
       under 20 mV (7.3%), and 2 PMOS sets above threshold (9.1%). The 25 mV
       grid puts about one point per row into 0 <= VGt < 25 mV.
     - high
     - A band run after step 1 sweeps VG in 2.5 mV steps from VT - 150 mV to
       VT + 100 mV at every drain row and adds VD = 5, 10 and 15 mV. Its
       held-out points join the gate, its fit points join step 5, and the
       bench prints the band and low-VD point counts.
     - The ``lv_*_band_points`` and ``lv_*_low_vd_points`` spec rows of
       ``signoff/extract.toml``; the gate figures and band histograms of the
       run in ``reports/extract-tt.md``; ``tests/test_band.py``
     - Fixed. The geometries that now miss stand under
       ``extract:spec:lv_nmos_left_out`` and ``extract:spec:lv_pmos_left_out``
   * - V3
     - The rows VD = 5, 10 and 15 mV were all held out, so no fit step could
       correct them, and a change of form chosen on fit points could never be
       chosen for them. Random draws found PMOS misses of up to 7.3% there.
     - high
     - VD = 10 mV is a fit row on the band's lattices (10 mV in the band,
       50 mV outside it). The rows 5 and 15 mV stay held out.
     - ``tests/test_band.py::test_ten_millivolt_row_on_its_lattices``; the
       ``lv_*_low_vd_points`` spec rows and the low-VD histogram of the run
       in ``reports/extract-tt.md``
     - Fixed
   * - V4
     - The threshold of the unbiased sweep grades body-biased points (at
       VSB = 0.6 V, VGS = 0.60 V is graded at 5% though it lies 26 mV under
       its own threshold), and drain-induced barrier lowering moves the onset
       of conduction at VD = 1.2 V about 105 mV below the step 1 VT, under a
       band that reached only 100 mV down.
     - medium
     - The band reaches VT - 150 mV. Each VSB row gets its own step 1
       threshold from its raw sweep (Release 2).
     - ``tests/test_band.py::test_band_edges`` and the band run in
       ``reports/extract-tt.md``; the VSB rows come with the body factor
     - Fixed. ``tests/test_body.py::test_rows_are_graded_by_their_own_threshold``
       covers the VSB thresholds
   * - V6
     - A plain VT shift fitted on the cell geometries misses 5% above
       threshold at VSB = 0.5 V (9% to 10%) and 20% below (27% to 38%) on
       every geometry, so a body-bias gate at the specification's bounds
       would leave out every cell device.
     - high
     - The specification's gate stays at VSB = 0. The body-biased rows are
       printed per device type against stretch rows at 5% and 20% and
       reported per row, and their consequence is gated by the cell
       comparisons of Release 2.
     - The ``lv_*_body_*`` stretch rows and the ``lv_*_body_points`` rows of
       ``signoff/extract.toml``; the body factor section of the run in
       ``reports/extract-tt.md``
     - Reported. In the run of ``reports/extract-tt.md`` the cell geometries
       (L = 0.13 um) reach 10.1% above and 33.6% below threshold
       (``sg13_lv_nmos``) and 12.9% and 39.5% (``sg13_lv_pmos``) over the
       held-out rows, worst at VSB = 0.5 V, and the longer devices reach
       13.4% (NMOS) and 14.6% (PMOS) above threshold
   * - V1
     - CI budget. ``sg13g2_dfrbp_1`` constraints at the four corners of the
       4x4 grid are 48 searches for both model sets, 35 to 125 min on two
       workers, against a 15 min line.
     - high
     - CI takes one constraint point per table kind at the fast-slew corner,
       and the full tables come from ``make liberty``.
     - Release 2: ``reports/ci-time.md``
     - Built. CI characterises one constraint point per table kind
   * - V2
     - The 5% device gate cannot hold 3 ps of setup at the 2.51 ns data slew,
       where 1 mV of trip point costs 3.5 ps.
     - high
     - The trip point is reported against a 1 mV stretch row, the setup
       sensitivity is measured, and a slow-slew point that misses 3 ps is a
       listed miss.
     - The ``inverter_trip_point`` stretch row of ``signoff/ring.toml`` and
       the run in ``reports/ring-tt.md``; the setup comparison of Release 2
     - Trip point reported (it misses 1 mV at 1.08 V only,
       ``miss:trip-point``). Slow-slew constraint points that miss stand
       under ``arc:katto:``
   * - V5
     - The ring configuration was not in ``make ci``, two of the inverted
       supplies were under no row, and after the tt scaling the PSP tt ring
       inverts to (0, 1) by construction.
     - medium
     - ``make ci`` runs ``ring.toml`` at all five supplies. The solver is
       proved by recovering a known shift and its sense at ff and ss.
     - ``make ci`` runs ``signoff/ring.toml`` with a corner at each of the
       five supplies (the run in ``reports/ring-tt.md``); Release 3: the
       recovery test and the sense rows
     - Ring fixed. The inversion is open under ``r3:inversion``
   * - X1
     - A review of the Release 2 work found that the ring report gave 2.5
       points of the period error to the current and -2.2 to the charges at
       1.2 V, because it took the peak-current error at the trip point as the
       current error over the swing. The supply charge per period, which
       moves 1% with a 1% charge step and not with a current step, differed
       from PSP by only +0.04%.
     - medium
     - The split takes the charges' part from the supply charge per period
       and gives the rest to the current.
     - ``tests/test_ring.py::test_split_by_hand`` and
       ``test_supply_charge_per_period``; the run in ``reports/ring-tt.md``
     - Fixed
   * - X2
     - Leakage counted the supply alone, so the gate current that the input
       driver delivers at A = 1 (25.4 pW of PSP's 79.5 pW on
       ``sg13g2_inv_1``) was left out, and the compact model has none.
     - medium
     - Leakage is the power of every source. The compact model's missing
       gate current is a listed miss.
     - ``tests/test_bench.py::test_leakage_from_every_source``; signoff's
       leakage items of both sample configurations
     - Fixed for the measurement. ``miss:gate-leakage``
   * - X3
     - The input capacitance as charge over swing over the whole run holds
       the Miller charge after the input ramp, 3.75 fF on ``sg13g2_inv_1``
       against the kit's 2.87 fF, which matches the charge within the ramp.
     - medium
     - Kept, because it is the definition that the specification and signoff
       use, and stated in the user guide with the kit's figure.
     - ``doc/guide.rst`` (Characterisation and Liberty); signoff's
       capacitance item
     - Stated
   * - X4
     - The user guide still said that the reverse-VD exchange moves the bulk
       with the source, and the R2 row still named ``r2:trip-point``.
     - low
     - Both corrected.
     - ``doc/guide.rst``, this table
     - Fixed
   * - X5
     - Forward body bias is neither fitted nor held out. On ``sg13_lv_nmos``
       0.74/0.13 um the written form is 4.4% under PSP at VG = 0.9 V,
       VD = -0.1 V, 9.9% over at VD = -0.6 V, and 10.5% under at VG = 0.3 V
       with VSB = -0.3 V.
     - low
     - The user guide states the bias of its reverse-VD figure and these
       cases. Held-out forward-bias rows are left for a later change.
     - ``doc/guide.rst`` (Body factor)
     - Stated
   * - Y1
     - A probe of ``sg13g2_dfrbp_1`` with the netlist that
       ``afring substitute`` writes from the landed models found the hold at
       a 2.51 ns data slew off by -9.52 ps for a stored 1 (compact -332.15 ps
       against PSP -322.63 ps) and by -4.94 ps for a stored 0 (-278.50 ps
       against -273.56 ps). In each case most of the difference comes from
       one device (XP8 -5.68 ps, XN8 -3.11 ps), the one that turns on below
       threshold, where the written form is 15% to 18% low at 0.74/0.13 um.
       Setup at both slews and hold at 18.6 ps are within 1.6 ps.
     - high
     - A cell-region figure is added for -0.25 V <= VGt < 0 at VSB = 0, 0.1
       and 0.2 V, with a stretch row at 5%. Model changes add no fitted
       parameter per geometry and are judged by the constraint comparison.
       The 3 ps bound is not widened, and an arc that misses it is listed.
     - The cell-region figure of ``afring extract`` (spec rows
       ``lv_nmos_cell_region`` and ``lv_pmos_cell_region`` of
       ``signoff/extract.toml``, ``tests/test_cell_region.py``), the change
       table of ``doc/cell_changes.py`` in the user guide (Cell region),
       which gives each change's slow-slew hold and setup of
       ``sg13g2_dfrbp_1``, the constraint tables of ``sg13g2_dfrbp_1``
       for both model sets in ``reports/liberty-tt.md`` (written by
       ``make liberty``), and the ``arc:katto:sg13g2_dfrbp_1/...`` rows of
       ``signoff/pending``, which list every compact constraint arc of the
       full tables that misses, with its measured difference
     - Built. The cell-region figure is printed and reported; the changes
       tried are in the change table with their measured effect, and the
       slow-slew hold stays a listed arc (user guide, Cell region).
   * - Y2
     - The characteriser left out an arc that missed before the compare
       bench ran. With XN8 doubled (+16.99 ps), ``setup_points_over_bound``
       stayed at 0 and only the count of compared points fell, so a fault on
       the over-bound row could never be caught. A kept arc at 2.9 ps can
       also read 3.1 ps in the fresh search of the compare bench.
     - high
     - The fault is caught by the setup arc being left out, either by the
       fault's command or by the locked count row. An arc is kept only when
       its difference plus 0.5 ps for the two brackets is within 3 ps. The
       stored-0 shift of +3.13 ps is not a dependable catch and is not used.
     - The ``master-latch`` fault of ``signoff/sample_katto.toml``, whose
       command (``python3 -m afring constraints``) runs only the setup
       searches of the fast corner with both model sets and must print the
       ``setup_rising`` arc as left out, the locked row
       ``compact_setup_points_compared`` of the sample, and
       ``tests/test_constraint.py::test_keep_rule_just_past_two_and_a_half``
       (2.5 ps kept and 2.5001 ps left out, in both signs and both orders)
     - Built. The keep rule is the difference plus 0.5 ps within 3 ps.
   * - Y3
     - With XP8 exact, the rising slow hold still misses by -3.84 ps, of
       which -2.56 ps comes from the input stack and -1.28 ps from the rest.
       The upper device of the input stack sits above the rail, which a
       figure at VSB = 0 does not see, and a window down to VGt = -0.2 V
       left out VG = 0.35 V (VGt = -0.208 V).
     - medium
     - The window reaches VGt = -0.25 V, and the figure contains the
       body-biased rows at VSB = 0.1 and 0.2 V. The rising slow hold of
       ``sg13g2_dfrbp_1`` and ``sg13g2_dfrbp_2`` is an expected listed miss
       until the input stack is within its budget.
     - The cell-region figure, with the body-biased rows at VSB = 0.1 and
       0.2 V and the window down to VGt = -0.25 V
       (``tests/test_cell_region.py::test_region_edges`` and
       ``test_cell_region_point_by_hand``), and the listed arcs of
       ``signoff/pending``
     - Built. The rising slow hold stays a listed arc of
       ``sg13g2_dfrbp_1``.
   * - Y4
     - A rule that keeps a change only if the gate still passes lets
       held-out points choose between candidate changes. In addition,
       ``sg13g2_dfrbp_2`` shares every master-latch and input device with
       ``sg13g2_dfrbp_1``, so it cannot serve as an unseen check.
     - medium
     - Changes are kept or refused on fit points, and the held-out gate runs
       once on the chosen set. ``sg13g2_dfrbp_2`` counts among the tuning
       cells. The unseen check is ``sg13g2_sdfbbp_1``, the latches and the
       clock gate.
     - The change table of the user guide (Cell region, generated by
       ``doc/cell_changes.py``), which shows each below-threshold change on
       fit points with its effect on the slow-slew hold and setup of
       ``sg13g2_dfrbp_1``; the slow-slew runs write every refined set
       whatever its held-out errors, so the held-out gate takes no part in
       the choice (``tests/test_change_table.py``)
     - Built. ``sg13g2_dfrbp_2`` counts among the cells that the changes are
       chosen on. ``sg13g2_sdfbbp_1``, the latches and the clock gate, on
       which nothing is tuned, are the check.
   * - Y5
     - The hold was labelled by the stored value, which put a stored 1 under
       ``rise_constraint``. Liberty names the table by the transition of the
       constrained pin, and for a stored 1 D falls after the clock. The
       compare bench read both sides under the same label and the one-point
       check of signoff accepts either table, so an exchange of the two
       (-21.97 ps against -43.65 ps at the fast corner) would pass unnoticed.
     - medium
     - The benches use the Liberty names. A test runs one PSP point with D
       rising after the clock and compares it with the hold
       ``rise_constraint`` that was written.
     - ``tests/test_constraint.py::test_hold_rise_constraint_is_data_rising_after_the_clock``,
       which builds PSP runs from the definition with D rising after the
       clock edge. A run 1 ps after the committed hold ``rise_constraint`` of
       the PSP sample library must pass within the pushout and a run 1 ps
       before it must fail, so an exchange of the two tables (about -44 ps
       and -22 ps at the fast corner) fails the test. The margin covers the
       different history of the hand-built runs, which moved the boundary by
       about 0.1 ps.
     - Built. The benches name every constraint table by the transition of
       the constrained pin.
   * - Y6
     - The one-point constraint tables of the CI sample have no neighbour to
       seed the secant search, so every search was a bisection of 14 to 17
       runs (about 87 s for a PSP search). The compare bench and the fault
       had no line in the CI budget, and the existing lines already added up
       to 50 of 60 minutes.
     - medium
     - Compact searches are seeded from the PSP result and PSP searches from
       the value in the committed sample, an earlier run of the project. The
       bracket is checked first. The compare bench has a 6 min line and the
       faults 8 min, and the fault runs only the two setup searches. The
       lines add up to 58 minutes and are measured on every landing.
     - ``reports/ci-time.md`` (measured lines for the sample
       characterisation, the compare bench and the faults),
       ``tests/test_constraint.py::test_seeded_search_closes_in_few_runs``,
       and the runs per point given for every constraint point in
       ``reports/liberty-tt.md``
     - Built. A PSP search of the sample is seeded from the committed sample
       library and a compact search from the PSP value at the same point.
       The bracket is checked by a passing and a failing run before the
       secant steps.
   * - Z1
     - The rule that leaves out a compact leakage off PSP's by more than a
       factor of 1.35 was added after the committed compact sample was
       written, so the committed library still held leakage that the code
       would leave out. The inverter's compact leakage at A = 1 (57.22 pW
       against 79.53 pW, a ratio of 0.72) misses the factor too, and the
       flip-flop misses it in 7 states, not 6.
     - high
     - The sample libraries were written again with the rule, and the
       ``miss:gate-leakage`` row and the user guide name both cells and the
       7 states.
     - ``make liberty-sample-update`` at commit 1233bf9,
       ``tests/test_bench.py::test_leakage_bound_either_way`` and the
       ``rebuilt`` check of ``sample_katto``
     - Built. ``miss:gate-leakage`` lists the compact leakage of both cells
       as left out.
   * - Z2
     - The halved-step test of the RESET_B pulse measured the crossing of Q
       in the fast clock edge that stores a 1 before the pulse, not the
       crossing that the pulse causes.
     - medium
     - The test measures the first crossing of Q after the checked edge.
     - ``tests/test_constraint.py::test_halved_time_step`` (0.05 ps at the
       RESET_B pulse)
     - Built.
   * - Z3
     - The user guide said that halving the step moved no delay at the
       corners of the grid, but the test ran two corners and the clock arcs
       only.
     - low
     - The test runs a clear arc too, and the guide names the two corners.
     - ``tests/test_bench.py::test_flip_flop_halved_time_step``
     - Built.
   * - Z4
     - The user guide and the help of ``afring characterise`` named the old
       ``arc:afring_katto_tt:`` rows and the inverter as the only default
       cell.
     - low
     - Both corrected.
     - ``doc/guide.rst``, ``python3 -m afring characterise --help``
     - Built.
   * - Z5
     - Any "timestep too small" failed a run, although a run that ngspice
       gives up within one maximum step of its stop time is complete, and
       nothing checked that a written transient reached its stop time.
     - low
     - The runner takes a run given up within one maximum step of the stop
       time as complete and fails every transient whose written time ends
       earlier.
     - ``tests/test_sequence.py::test_time_step_too_small_at_the_stop_time``,
       ``tests/test_sequence.py::test_written_time_short_of_the_stop_fails``
     - Built.
