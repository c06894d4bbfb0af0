afring user guide
=================

afring fits the eight-parameter channel-current model of Katto 2006 ("A compact and accurate MOSFET model with simple expressions for linear, saturation and sub-threshold regions") to the PSP devices ``sg13_lv_nmos`` and ``sg13_lv_pmos`` of the IHP SG13G2 kit. Every current it fits comes from its own ngspice 45 runs of the kit's models, with the MOS corner loaded from ``cornerMOSlv.lib``.

Extraction
----------

``make extract`` sweeps every geometry of ``afring/device/geometries.toml`` at tt and 25 C and fits it. You can run the steps yourself:

.. code-block:: sh

   python3 -m afring devices            # regenerate signoff/devices.spice from the geometry table
   python3 -m afring extract --workers 2 --report reports/extract-tt.md --pending signoff/pending
   python3 -m afring plot               # PNG files under build/plots/ (needs the plot extra)

The devices netlist holds one subcircuit per geometry (for example ``lv_nmos_w0p74_l0p13``) and one subcircuit per device type with a 5 um by 5 um transistor for Cox. The same netlist is what ``signoff`` hands to the extraction bench, so the project's own runs and the sign-off runs simulate the same instances.

Each geometry gets two DC runs. In the first, VG is swept from 0 to 1.325 V in 25 mV steps, once at VD = 20 mV and once for VD from 25 mV to 1.325 V in 25 mV steps, with source and bulk tied to ground. The second run, the band run, is made after step 1 and is centred on the step 1 threshold. It sweeps VG in 2.5 mV steps from VT - 150 mV to VT + 100 mV at VD = 0.5, 1, 5, 10 and 15 mV and at every drain row of the first run, and it adds the rows VD = 5, 10 and 15 mV on the first run's 25 mV gate grid. The band reaches 150 mV below VT because drain-induced barrier lowering moves the onset of conduction at VD = 1.2 V about 105 mV (NMOS) and 113 mV (PMOS) below the step 1 threshold. The cells cross this band on every input edge, and every output settles through VD = 0, which the 25 mV grid samples too coarsely.

Every DC run sets ``abstol`` to 1 fA. With ngspice's default of 1 pA, a sweep accepts a point whose current is still off by about that much, which moved the sub-threshold currents of the long PMOS devices by up to 19% at the gate's floor (``sg13_lv_pmos`` 0.42/5 um at VG = -0.1 V and VD = -20 mV, 2.8 pA). Tightening ``reltol`` as well changed no current by more than 1e-7, but it stalled the sweep of ``sg13_lv_pmos`` 2.24/5 um, so it keeps its default. PMOS runs use negative voltages. The sweep is mirrored to magnitudes in one function (``sweep.mirror``) where the raw file is read, and a PMOS threshold is reported as a negative voltage. Every run has its own folder under ``build/runs/``, with the rendered deck, a copy of the kit's ``.spiceinit`` and the raw files. A run that fails, prints an ngspice error or leaves no raw file stops the extraction with an error that names its folder.

Cox is the gate capacitance per area of the 5 um device at ``|VG|`` = 1.2 V from an AC run at 1 MHz, with drain, source and bulk grounded. It is the inversion capacitance at that bias, which still rises slowly with VG, and it includes the overlap and fringe capacitance of the device, about 1% of the total at this length.

Fit points and held-out points
------------------------------

A bias point of the first run is a fit point when VG and VD both lie on the 50 mV lattice, or when VD = 20 mV. In the band run, the fit rows are those of the first run and the row VD = 10 mV. On these rows every fourth band point (10 mV apart, starting at VT - 150 mV) is a fit point, and the 10 mV row also takes the 50 mV lattice points of its 25 mV grid outside the band. The rows VD = 0.5, 1, 5 and 15 mV are held out whole, so the gate keeps points on both sides of the 10 mV fit row and below it. Below threshold the written form's drain factor saturates with VD faster than PSP's current, which is already in moderate inversion at the bridge's lower edge, so the error of the fit grows as VD falls, towards the ratio of the two channel conductances at VD = 0. On the rows at 0.5 and 1 mV the written form misses 20% below threshold on 11 written geometries, all at 0.5 mV: 5 NMOS (worst ``lv_nmos_w0p55_l1``, 21.36%) and 6 PMOS (worst ``lv_pmos_w0p42_l0p18``, 22.09%), four of them geometries of the seven cells, the 0.13 um PMOS devices 0.42, 0.64, 0.84 and 1 um wide (the run of ``reports/extract-tt.md``). Below threshold the gate therefore takes the rows from 5 mV up, and the rows under 5 mV are judged apart and listed (see The gate). A fit row at 1.5 mV holds 20% there, but it moves the compact setup and hold of ``sg13g2_dllrq_1`` at 2.51 ns slews past 3 ps (Design review findings, Z6). The gate compares the model with PSP's drain current, and the compact model carries no gate current. On long PMOS devices far below threshold, PSP's gate current is no longer small against its drain current at VD under about 2 mV, but the rows under 5 mV lie inside the band, within 150 mV of VT, so the gate takes no point there. Every other point is held out and used only by the gate. Steps 1 to 4 use the first run's fit points, as the paper does, and step 5 uses the fit points of both runs. A geometry has 756 fit points in the first run and about 750 in the band run. The fit uses points down to VGt = -0.35 V, one lattice pitch below the gate's floor, so that the held-out points at the gate's floor lie between fit points. Note that the held-out row VD = 1.325 V and column VG = 1.325 V lie 25 mV beyond the last fit point, where the written form extrapolates, and many geometries have their worst above-threshold error there.

The four steps and the refinement
---------------------------------

The parameters are VT, theta, b, mu0, delta, eta, b0 and b1.

.. list-table::
   :header-rows: 1

   * - Step
     - Points
     - Result
   * - 1
     - VD = 20 mV
     - VT from the tangent at maximum transconductance, extrapolated to zero current
   * - 2
     - beta VGt > 2 and VD <= VGt/2
     - Ai, theta and b from the linear least-squares form of Eq. 8, refined by lmfit on relative residuals; mu0 = Ai L / (Cox W)
   * - 3
     - beta VGt > 2 and VD >= VDsat
     - delta of Eq. 11 with theta, b and Ai held
   * - 4
     - beta VGt < -2 and VGt >= -0.35 V
     - eta from the common slope of ln I against VG, NA from eta, a_sub from NA, then b0 and b1 from the VD dependence of Eq. 14
   * - 5
     - every fit point with VGt >= -0.35 V
     - all eight parameters of the written form, minimising the worst relative error weighted by 1/5% above threshold and 1/20% below

Step 5 starts from steps 1 to 4 and keeps delta at zero or above, because it enters as the square of its variable. It runs a fixed sequence: least squares, then least squares on the errors raised to the powers 4, 8 and 16 (at most 400 evaluations each), then 100 iterations of SLSQP on the epigraph form of the minimax problem. VGt in the weights and in the gate is taken from the step 1 threshold, which is fixed for each geometry before the refinement and kept as ``gate_vt``. The refinement does move the VT of the written set (0.3500 V against a step 1 VT of 0.3659 V on the synthetic data of ``tests/test_review_cases.py::test_gate_threshold_is_step_one``), and a VGt taken from the refined VT would let the fit move held-out points from the 5% bound to the 20% one. Steps 1 to 4 give the reference parameter set, and step 5 gives the written one.

NA is solved from eta with the body factor G = beta 2 q eps_Si NA / Cox^2 and U_F = ln(NA/ni) (Katto 2006, Section 2.5), and a_sub follows from NA.

.. list-table:: Fixed constants
   :header-rows: 1

   * - Constant
     - Value
   * - ni
     - 1.0e10 cm-3, held at its 300 K value for the 25 C corner
   * - eps_Si / eps_0, eps_ox / eps_0
     - 11.7 and 3.9, as in Katto 2006, Section 3
   * - smooth VDsat exponent
     - 3
   * - softplus width of the written form
     - 2.5 eta/beta
   * - floor added to VGe in the saturation factor
     - 1/beta
   * - constant-current threshold level
     - 100 nA times W/L
   * - step 5 limits
     - 400 evaluations per power, 100 SLSQP iterations

Reference form and written form
-------------------------------

The reference form is the paper's model as printed: Eq. 8 in the linear region, Eq. 11 with VDsat from Eq. 10 in saturation, Eq. 14 below threshold, and logarithmic averaging over ``|beta VGt| < 2``. ``tests/test_paper.py`` checks each equation against a hand calculation. In the run of ``reports/extract-tt.md`` the reference form's worst held-out error above threshold is 55.8% to 64.1% on every swept geometry, more than ten times the 5% bound. A better fit of the same form cannot close this gap. In the design review of the plan, a parameter-free best line of Eq. 11 still missed by 6.9% to 8.1% at VGt = 0.06 to 0.12 V, and a bridge built on PSP's own end values missed by 7.4% to 12.9%.

The written form keeps the eight parameters, the regions and the bridge, and adds changes that add no fitted parameter:

* The numerator of Eq. 8 is written as F(VGt) - F(VGt - VD), with F(x) = (s^2/2) ln^2(1 + exp(x/s)) and s = 2.5 eta/beta. F is x^2/2 in strong inversion and decays exponentially below threshold. VGe = s ln(1 + exp(VGt/s)) takes the place of VGt in the denominator, in Eq. 10 and in the saturation factor. A width of 2 eta/beta would give exactly the Eq. 14 slope below threshold, but the slope factor of PSP rises from about 0.15 V below the step 1 threshold, and the wider knee follows it better.
* The hard clamp at VDsat is replaced by VD/(1 + (VD/VDsat)^3)^(1/3).
* The bridge interpolates ln of the ratio between Eq. 14 and the written above-threshold current, so the bridge keeps that current's shape.
* The ratio fades across the bridge with a smoothstep, s^2 (3 - 2 s), so ln I meets the above-threshold current with a continuous slope.
* The saturation factor of Eq. 11 divides by VGe + 1/beta in place of VGt, because delta/VGe alone raises the output conductance too steeply as VGe falls towards threshold.

The written form carries no current at VD = 0, and a negative VD exchanges source and drain, so the current is odd in VD. The bridge ratio is taken at no less than 1 uV of VD, because at VD = 0 it would be ln(0/0). Current and gds are continuous at VD = 0, but the second derivative of the current changes sign there, which a Gummel symmetry test will show. DC and Newton convergence need only continuous first derivatives. The exchange is made on the real terminals, so the exchanged source keeps the bulk where it is and sees forward body bias through the body factor (see Body factor). A set is written only if its current rises with VG and does not fall with VD on a 5 mV grid up to 1.4 V, past the 1.32 V supplies of the cell benches.

Each change was kept because it lowered the worst weighted error on the fit points of the first run, before the band run existed. The table below is generated by ``doc/change_table.py``, which refines every swept geometry with each step in turn on the fit points of both runs, and held-out points played no part in it. With the band run's fit points every change still lowers the worst weighted error, except the saturation floor, which leaves the worst over all geometries unchanged to four decimals, because that worst belongs to a long geometry that the floor does not touch. The floor lowers the worst of the eleven geometries at L = 0.13 um, the lengths of every cell, from 0.853 to 0.764, and it stays. Before the band run the worst geometry of the last steps was ``lv_pmos_w0p42_l5``, whose PSP current at VD = 20 mV steps by about 20% between VGt = -0.26 V and -0.235 V, which no smooth form follows.

.. include:: change_table.rst

The candidates below were measured the same way and rejected, because they did not lower the worst weighted fit error of the form they were tried on. The first group was run on the 14 geometries of the inverter widths (W = 0.74 um NMOS, W = 1.12 um PMOS), where the form before the softplus width had a worst of 1.099. The second group was run on all 77 geometries against the form with exponent 4 and width 2.6, which had a worst of 0.920.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Geometries
     - Worst weighted fit error
   * - Eq. 14 drawn from the channel integral F below threshold
     - 14
     - 1.232
   * - Eq. 14 with the shape of F and the drain factor of the paper
     - 14
     - 1.182
   * - EKV pinch-off numerator, VGt VD - eta VD^2 / 2 in strong inversion
     - 14
     - 1.714
   * - drain factor b0 exp(b1 VD / b0) in Eq. 14
     - 14
     - 1.181
   * - DIBL shift above threshold, VGt + eta b1 VD / (beta b0)
     - 14
     - 2.801
   * - quadratic mobility term 0.25 (theta VGe)^2 in the denominator
     - 14
     - 1.098, no measurable change, so not kept
   * - Eq. 14 exponential bent near threshold (softplus(u/k)^k, k = 4 to 16, or a Lambert W charge law)
     - 77
     - 0.948 to 2.068
   * - hyperbolic VDeff with a smoothing width of 0.01 to 0.04 V
     - 77
     - 1.239 to 2.606
   * - VDsat scaled up by 1.05 to 1.2
     - 77
     - 0.920 to 1.064
   * - softplus width 2.8 or 2.9 eta/beta
     - 77
     - 0.937 and 0.959

Two more candidates lowered the worst weighted fit error over the 77 geometries from 0.917 to 0.912 together, and both were rejected for reasons that need no held-out point:

* Spline targets in step 5. A cubic spline of ln I through the fit points of each lattice row gives targets halfway between fit columns for VGt from -0.1 to +0.15 V, which enter the minimax with the fit points' weights. On synthetic data made by the written form itself, where the exact answer has no error, the targets raise the worst weighted fit error from 0.003 to 0.235 and move the refined VT by 1.6 mV, because the spline misses the form's own bend near threshold. The targets would also make the held-out gate measure the model against a spline of the fit points rather than against PSP alone.
* A cubic Hermite fade of the bridge ratio that starts at the Eq. 14 slope, which removes the step of d ln I / dVG at the lower bridge edge. With it, the parameter set of ``tests/test_shape.py`` carries less current at VG = 0.495 V than at 0.49 V for VD = 5 mV, so the shape check refuses it.

The slope step at the lower bridge edge therefore stays, and it is listed as ``miss:bridge-gm-step``.

The gate
--------

For each device type the gate figure is the worst relative error ``|I - I_PSP| / I_PSP`` over the held-out points of both runs of every written geometry. The bound is 5% for VGt >= 0 and 20% for -0.3 V <= VGt < 0, with VGt taken from the step 1 threshold. A geometry whose written form misses either bound is left out of ``build/models/tt/DEVICE.json`` and stands in ``signoff/pending`` under ``extract:spec:lv_nmos_left_out`` or ``extract:spec:lv_pmos_left_out``, with its measured errors and the commit of the run. ``afring extract --pending signoff/pending`` rewrites these two rows from the results of its run. CI never rewrites them. The sign-off bench prints ``lv_nmos_left_out_listed`` and ``lv_pmos_left_out_listed``, which are 1 only when the geometries left out are exactly those that the committed rows name, with the same errors to the rows' rounding and the same shape faults, so a change that leaves out more or fewer geometries fails until you rerun ``make extract`` and commit the rows. Both ``*_left_out_listed`` keys are accuracy keys, so CI refuses a pending row that would waive them.

Below threshold the gate takes the held-out rows from 5 mV up. The band's held-out rows at VD = 0.5 and 1 mV are judged apart: the bench prints ``lv_nmos_low_vd_below_vt_worst_pct`` and ``lv_pmos_low_vd_below_vt_worst_pct``, the worst error for -0.3 V <= VGt < 0 on those rows over the written geometries, against stretch rows at 20% in ``signoff/extract.toml`` that gate nothing, and these rows leave no geometry out, because the seven cells use geometries that miss there. ``afring extract --pending signoff/pending`` writes the open item ``r1:gate-low-vd`` with every written geometry past 20% on those rows and its worst error, and drops it when none is. The bench prints ``lv_nmos_low_vd_listed`` and ``lv_pmos_low_vd_listed``, which spec rows hold at 1, so the row must name exactly the geometries of the run with their errors to the row's rounding. Above threshold the gate takes every held-out row, those under 5 mV with them.

The gate counts the held-out points in the band just above threshold (0 <= VGt < 50 mV) and those under the VT line (VD < 20 mV), inside the gate's domain, over the written geometries of each device type. The bench prints them as ``lv_nmos_band_held_out_points`` and ``lv_nmos_low_vd_held_out_points`` (and the PMOS pair), and locked spec rows hold each count at 2,000 or more, so a change that drops the band run fails. The extraction report gives the written form's error histogram and worst errors on both sets of points. The band point nearest VT lies at VGt = 0 after VGt is rounded to 1 nV, so it is judged against the 5% bound.

Body factor
-----------

The paper leaves out the substrate bias (Katto 2006, Section 1), but the cells stack transistors, and the upper device of a stack switches with its source above the rail. Each geometry therefore gets a third DC run with the first run's grid at VSB = 0.1 to 0.6 V in 0.1 V steps (the bulk is reverse-biased below the source, and PMOS runs are mirrored). The written form moves its threshold by the square-root law of Katto 2006, Section 2.5:

.. math::

   \Delta V_T = \gamma \left(\sqrt{\phi + V_{SB}} - \sqrt{\phi}\right), \qquad \phi = 2 U_F / \beta

with U_F = ln(NA/ni) from the NA of the written set. Under forward bias, phi + VSB is held smoothly above 50 mV, so the shift stays finite. The body factor gamma is the ninth fitted quantity, an addition beyond the paper in the same way as the charges, and it is fitted per geometry with the eight parameters held, on the fit points of the rows 0.2, 0.4 and 0.6 V, by a bounded scalar search of the worst weighted error (60 iterations, gamma from 0 to 1.5 V^0.5). The rows 0.1, 0.3 and 0.5 V are held out. Each row gets its own threshold by the step 1 method on its raw VD = 20 mV line before any fit, and that threshold grades the row's points against the 5% or 20% bound. The fitted gamma never moves a point from one side to the other. The suggested shift from the NA that eta implies overshoots the PSP body effect about threefold, because eta carries short-channel effects, and it is not used. On ``sg13_lv_nmos`` 0.74/0.13 um at VGS = 0.66 V, VDS = 0.6 V and VSB = 0.1 V, the current of PSP falls by 10.5%, that of the written form by 11.0% with the fitted factor and by 29.7% with the shift from NA (``tests/test_review_cases.py::test_body_bias_against_psp`` and ``test_body_shift_from_na_overshoots``).

The reverse-VD exchange is made on the real terminals, so the bulk stays where it is: at VD < 0 the exchanged source is the drain node, and its VSB is VSB + VD. At VG = 0.6 V and VD = -0.1 V on ``sg13_lv_nmos`` 0.74/0.13 um the written form is within 0.4% of PSP. Forward body bias is neither fitted nor held out, and a review run of the same device found the written form 4.4% under PSP at VG = 0.9 V and VD = -0.1 V, 9.9% over at VD = -0.6 V, and 10.5% under in weak inversion (VG = 0.3 V) at VSB = -0.3 V.

The specification's gate stays at VSB = 0, so the body-biased rows decide nothing about which geometry is written. The bench prints their worst held-out errors for each device type (``lv_nmos_body_above_vt_worst_pct`` and so on) against stretch rows at 5% and 20%, which gate nothing, and their point counts against rows that need at least 500. Their consequence is gated by the cell comparisons of Release 2 (ring period, arcs, setup and hold). The extraction report gives a histogram per held-out row. In the run of ``reports/extract-tt.md`` the worst held-out errors over the written geometries are 13.36% above and 42.36% below threshold for ``sg13_lv_nmos`` and 14.55% and 39.48% for ``sg13_lv_pmos``, all on the row at VSB = 0.5 V and far past the bounds of the gate.

Cell region
-----------

A slow-slew hold of a flip-flop is decided by the device of the master latch that is just turning on, below threshold and with its drain near a rail (architecture plan, Release 2, Device budget for cell timing). The extraction therefore prints a cell-region figure beside the gate: the worst error of the written form for -0.25 V <= VGt < 0 at VSB = 0, 0.1 and 0.2 V, on every geometry that the transistors of the seven cells of the architecture plan use. The geometries are read at run time from the kit's ``sg13g2_stdcell.spice`` (``--cells`` takes another netlist), and a cell geometry that was not swept is an error. Each row's VGt comes from its own step 1 threshold. The VSB = 0 points are those of the first run and the band run, the row at 0.1 V is a held-out body row with no fit point, and the row at 0.2 V is a fit row of the body factor whose lattice points are fit points. The bench prints ``lv_nmos_cell_region_worst_pct`` and ``lv_pmos_cell_region_worst_pct`` over held-out points, against stretch rows at 5% that gate nothing, and ``..._cell_region_fit_worst_pct`` over fit points, and the extraction report gives the figure of each cell geometry with the place of its worst point.

The eleven cell geometries are all 0.13 um long. In the extraction run of ``reports/extract-tt.md`` the held-out figure is 22.94% for NMOS, on the row at VSB = 0.2 V, and 21.30% for PMOS, at VSB = 0 on the held-out row VD = 0.5 mV just below the bridge (VGt = -0.068 V), where the written form also misses the gate's 20% (see Fit points and held-out points). On the PMOS rows at VSB = 0.1 and 0.2 V it is 18.52% at the most, and the inverter's own devices give 16.13% (NMOS) and 19.57% (PMOS) at VSB = 0. The worst points lie at VGt = -0.10 to -0.19 V, except at VSB = 0 for PMOS. Around VGt = -0.15 V PSP's ln I bends from the sub-threshold slope (eta of about 1.42 for the 0.74/0.13 um NMOS and 1.49 for the 1.0/0.13 um PMOS at VGt < -0.2 V, read from the raw sweeps by a probe outside the project) towards strong inversion, and the straight line of Eq. 14 with one fitted eta (1.55 for the inverter's NMOS) runs under it up to the lower bridge edge, where the written form's slope steps (``miss:bridge-gm-step``). On the body-biased rows the sub-threshold slope of PSP is steeper still, while the written form moves only its threshold with VSB.

Each change below was measured alone against the written form as landed, on fit points only: step 5 refines every swept geometry with the change and fits its body factor on the fit rows, and the table gives the worst weighted fit error, the worst fit errors inside the gate's domain, the geometries with a fit point past a bound or a shape fault, and the cell-region figure on fit points. A change is kept on fit points when it lowers that figure and leaves every fit point inside the gate's bounds with no shape fault. Only a change of the step 5 weights plays back in the Verilog-A model as it is; for each such change kept on fit points, ``python3 doc/cell_changes.py --slow NAME`` extracts a model set with it, writes every refined set with no shape fault whatever its held-out errors, so that held-out points take no part in the choice, and runs the slow-slew setup and hold point of ``sg13g2_dfrbp_1`` (2.51 ns data slew, 18.6 ps clock slew) with ``afring constraints --point -1 0``, seeded from the PSP values of the full tables. The table is generated by ``doc/cell_changes.py`` and reads those runs from ``doc/cell_changes_slow.json``. The changes were chosen on ``sg13g2_dfrbp_1`` and ``sg13g2_inv_1``, and through its shared devices ``sg13g2_dfrbp_2``; ``sg13g2_sdfbbp_1``, the latches and the clock gate are the check that they were not tuned on.

.. include:: cell_changes.rst

No change is adopted, and the written form and its step 5 weights stay as they landed. The only changes that the fit rule keeps are heavier step 5 weights of the cell region, and each of them trades accuracy above threshold for accuracy below it. Played back in ``sg13g2_dfrbp_1`` they bring the slow hold of a stored 0 towards PSP (-5.17 ps as landed, -2.04 ps at 1/15%), but the slow hold of a stored 1 moves further off (-9.49 ps to -12.32 ps) and so does the slow setup of a stored 0 (+1.48 ps to +6.29 ps), which under the 3 ps bound and its 0.5 ps keep margin adds a setup miss at this point. Held to the NMOS geometries, the 1/15% weight still moves the setup of a stored 0 to +2.63 ps, past the keep rule, and the hold of a stored 1 to -10.41 ps. The written-form changes tried (a wider bridge, a slope factor that follows the body factor, an exponential drain factor in Eq. 14) leave fit points past a bound or raise the cell-region figure, as did the bends of Eq. 14 towards threshold of the earlier table. What limits the model here is the written form itself: one straight line of ln I below the bridge cannot follow PSP's bend into moderate inversion, and the minimax of step 5 can only move that error between regions. The slow hold of both stored values and the other slow-slew constraint arcs stay listed misses of the compact library (``arc:katto:`` rows of ``signoff/pending``).

``make liberty`` was run again at commit 6b30b72 with the landed model and gave every constraint, delay and slew value of the full tables of ``reports/liberty-tt.md`` to the last printed digit, with the same six compact arcs left out. The run of the seven cells (commit 6e56156, model files rebuilt on this machine) gave every PSP constraint value of the four earlier cells to the last printed digit. Of their 488 compact constraint points, 449 came out the same, 35 moved by 0.01 ps and four by 0.03 to 0.25 ps (the largest the 2.51 ns SET_B pulse width of ``sg13g2_sdfbbp_1``, one bracket of the search), because the compact model files differ from the earlier ones in their last digits. The same arcs are left out.

The held-out cell-region figures of the model as landed are those of ``reports/extract-tt.md``, and they are the same before and after this study, since no change was adopted. The probes that chose the list of changes above printed held-out errors of the cell geometries beside the fit errors, so the held-out figures of any of these candidates would not have been free of that look; the table and the choice use fit points and the slow-slew runs only.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``build/models/CORNER/DEVICE.json``
     - every written geometry with its refined and four-step parameters, NA, a_sub, the signed VT, the held-out errors of both forms, Cox and the run that made it
   * - ``build/models/CORNER/extraction.json``
     - every swept geometry, written or not, with its run folder, for plots and later stages
   * - ``reports/extract-CORNER.md``
     - per-geometry errors of both forms, the gate figures, held-out histograms per device, form and region, and the Eq. 9 lines
   * - ``build/plots/*.png``
     - model against PSP per geometry in linear and logarithmic current (as Katto 2006, Figs. 5 and 6), and theta and b against 1/LG (as Fig. 3)

Length dependence
-----------------

For each device and width, the step 1 to 4 values of theta and b are fitted against 1/LG, and Eq. 9 gives theta0 from the theta intercept, R from the theta slope and vsat from the b slope, with mu0 the mean over lengths. On these devices theta hardly depends on length, so the R of Eq. 9 comes out within its own fit uncertainty of zero (slightly negative), and the length dependence shows up in mu0 instead, which makes the vsat from the b slope (a few 1e5 m/s) biased. The lines of every width are in the extraction report.

Charge model
------------

The current model of Katto 2006 has no charges, and a transient cannot run without them. afring adds a small charge model per device type, fitted on PSP C-V runs of the cell geometries. It is written in ``afring/device/charge.py`` as numpy functions that carry over line for line into Verilog-A. Every function is smooth and has no branch on bias, so the four terminal charges can be passed to ``ddt()`` unconditionally.

The model works in the device's own magnitudes, like the current model, and the charge of a PMOS at the signed node voltages V is -Q(-V), with Q taken in magnitudes with the PMOS constants. Each instance brings its W, L, ng, AD, AS, PD and PS. The threshold VT is the step 1 threshold of its geometry (``four_step.vt`` in ``build/models/CORNER/DEVICE.json``), and Cox is the Cox of the same file, which comes from the 5 um device. Every other threshold-like quantity is a fitted constant. In the equations, softplus(x) = ln(1 + e^x), abs~(x) = sqrt(x^2 + a^2) - a with a = 0.01 V, and VGB = VG - VB. The channel is a linearised charge sheet, evaluated at both ends and split with the Ward-Dutton partition:

::

   Leff = L - dl,   C = Cox W Leff,   D = abs~(VD - VS),   T = VT + dvt - dibl D
   r(V) = s softplus((VGB - T - n (V - VB)) / s) + e                  s = onset, e = 1e-12 V
   E = sqrt((VD - VS)^2 + p^2),   VL = (VD + VS - E) / 2                p = 1 mV
   Vsat = Vp Vc / (Vp + Vc),   Vp = r(VL) / n,   Vc = esat Leff
   VU = VL + E - D + D / sqrt(1 + (D / Vsat)^2)
   ql = r(VL) - t ln(1 + r(VL) / t) + e,   qu the same at VU          t = centroid
   f = (1 + (VD - VS) / (D + a)) / 2,   qs = qu + f (ql - qu),   qd = ql + qu - qs
   qi  = [3h (qs + qd) + 2 (qs^2 + qs qd + qd^2)] / [3 (2h + qs + qd)]    h = s
   qdr = [20h^2 (qs + 2qd) + 5h (5qs^2 + 10qs qd + 9qd^2)
          + 4 (2qs^3 + 4qs^2 qd + 6qs qd^2 + 3qd^3)] / [30 (2h + qs + qd)^2]
   VFB = VT + dvt - phi - gamma sqrt(phi)                             phi = 0.9 V
   B(y) = (gamma^2 / 2) (sqrt(1 + 4 y+ / gamma^2) - 1) + y - y+,   y+ = c softplus(y / c),   c = 0.01 V
   qb = B(VGB - VFB - qi)
   Qg,ch = C (qb + qi),   Qd,ch = -C qdr,   Qs,ch = -C (qi - qdr),   Qb,ch = -C qb

r is the pinch-off charge per Cox at a channel voltage. The lower channel end VL lies at the lower of VD and VS, and the upper end VU lies the span D above it, which velocity saturation limits smoothly at Vsat. At VD = VS the two ends lie p/2 below and above the source. The weight f gives the lower end to the source when VD is above VS and to the drain otherwise, so drain and source can be exchanged. The term t ln(1 + r/t) is the drop across the inversion-layer capacitance, which makes Cgg approach C slowly in strong inversion. With the diffusion shift h, the drain share qdr/qi is exactly 1/2 at VD = VS, approaches 2/5 in deep saturation in strong inversion and 1/3 in weak inversion. Velocity saturation keeps some charge at the drain end of the short channel, so at L = 0.13 um the share in saturation stays between 2/5 and 1/2. The depletion charge is taken at the mean inversion charge qi of the channel.

The overlaps and the junctions complete the terminal charges:

::

   Qov(v) = W [(cov + cfr / ng) v + cov_bias (v - vov + sqrt((v - vov)^2 + 4 wov^2)) / 2]
   J(v; Cj, m) = Cj vj / (1 - m) [(u / vj)^(1 - m) - 1],   u = j softplus((vj + v) / j),   j = 0.01 V
   Qj(v; A, P) = A J(v; cjb, mjb) + P J(v; cjs, mjs)

   Qg = Qg,ch + Qov(VG - VS) + Qov(VG - VD)
   Qd = Qd,ch - Qov(VG - VD) + Qj(VD - VB; AD, PD)
   Qs = Qs,ch - Qov(VG - VS) + Qj(VS - VB; AS, PS)
   Qb = Qb,ch - Qj(VD - VB; AD, PD) - Qj(VS - VB; AS, PS)

The outer fringe is divided by ng because the kit divides its own fringe capacitance by ng, so a two-finger device has about half the fringe per width of a single finger. The bottom and the sidewall junction share the built-in potential vj. The softplus in J keeps the graded law finite under forward bias and leaves it unchanged at reverse bias. The four charges sum to zero. The capacitances are derivatives of the charges, Cgg = dQg/dVG and Cij = -dQi/dVj for i different from j, and the fit takes them by central differences of 10 uV. Two expressions need care in Verilog-A. softplus overflows unless it is written as ``max(x, 0) + ln(1 + exp(-abs(x)))``, and ``r - t ln(1 + r/t)`` cancels for small r/t, where its series ``r^2/2t - r^3/3t^2 + ...`` must be used.

The charges take most of the evaluation time of the compiled model in a transient, so the module writes each expression in the cheapest form that gives the same value to rounding. softplus returns x above x = 37 and takes the shortest series of ln(1 + t) that is exact in double precision, the graded law takes one ``ln()`` per diffusion and one ``exp()`` per part, and the limit at Vsat is written with ``sqrt()``. Write no ``pow()`` with a localparam exponent in the module, because OpenVAF passes such an exponent at run time and calls the full power function even when it is 2.

.. list-table:: Constants of each device type
   :header-rows: 1

   * - Constant
     - Unit
     - Meaning
   * - dl
     - m
     - length taken off L for the channel charge
   * - dvt
     - V
     - threshold of the charge against the step 1 VT
   * - n
     -
     - slope factor of the linearised charge, which sets the body effect and the pinch-off voltage
   * - onset
     - V
     - width of the transition from depletion to inversion
   * - centroid
     - V
     - voltage scale of the inversion-layer capacitance
   * - dibl
     -
     - threshold shift per volt of ``|VD - VS|``
   * - gamma
     - V^0.5
     - body factor of the depletion charge
   * - esat
     - V/m
     - velocity-saturation field
   * - cov, cov_bias
     - F/m
     - fixed and bias-dependent overlap capacitance per width
   * - vov, wov
     - V
     - centre and width of the overlap transition
   * - cfr
     - F/m
     - outer fringe capacitance per width of a single finger
   * - cjb, mjb
     - F/m^2, -
     - bottom junction
   * - cjs, mjs
     - F/m, -
     - sidewall junction
   * - vj
     - V
     - built-in potential of both junction parts

``make charge`` runs ``afring charge --corner tt --workers 2 --report reports/charge-tt.md``. It needs the DC model files of ``make extract``. The command runs ``decks/charge.cir`` for every geometry of the devices netlist at L = 0.13 um and for a length series, each in its own folder under ``build/runs/charge-CORNER/``, fits both device types and writes ``build/models/CORNER/charge-DEVICE.json`` for the Verilog-A model and the report. Each run instance is the subcircuit of the devices netlist, so the kit computes as, ad, ps and pd from w and ng, and the model takes the same values from the rule that ``afring/device/cv.py`` reads out of ``sg13g2_moslv_mod.lib``.

.. list-table:: C-V sweeps of each geometry
   :header-rows: 1

   * - Sweep
     - Bias
     - Points
   * - Gate
     - VG from -0.2 to 1.32 V in 20 mV steps, at VD = 0 and at VD = 1.2 V
     - 77 per VD
   * - Drain
     - VD from 0 to 1.32 V in 40 mV steps, at VG = 0.5, 0.8 and 1.2 V
     - 34 per VG
   * - Junction
     - reverse bias of the drain and of the source from 0 to 1.32 V in 40 mV steps, with the gate at ground
     - 34 per junction

Source and bulk are at ground in the gate and drain sweeps, and the PMOS runs use the mirrored voltages. Every bias point is an AC analysis at 1, 10 and 100 MHz of copies of the instance, each with one terminal excited. Cgg and Cdg come from the gate and drain currents with the gate excited, Cgd and Cgs from the gate current with the drain or the source excited, and the junction capacitances from the bulk current with the drain or the source excited, all from the imaginary parts at 1 MHz. PSP puts a gate resistance in series with the gate, so the drain current follows a delayed gate voltage and the AC drain current carries gm Rg Cgg besides Cdg. This term reaches about a fifth of Cdg for the NMOS at VD = 1.2 V. Rg is taken from the rise of the gate conductance between 1 and 100 MHz, and the term is subtracted, which leaves the Cdg of PSP's own operating point. The charge model has no gate resistance, so the delay Rg Cgg of the kit's devices is not in it. The report lists Rg and the largest term for each geometry.

The fit points are the even points of every sweep of the fit widths. The odd points and every point of one width per type (0.55 um NMOS, 0.84 um PMOS) are held out, and the fit never sees them. All constants of a type are fitted together by bounded least squares on the relative capacitance errors, from fixed start values and with at most 200 evaluations. The report gives the worst held-out error of Cgg, Cgs, Cgd, Cdg and the junction capacitance with their histograms, the errors by sweep and by geometry, and the constants.

The constants hold at L = 0.13 um, the only length of the cells. dl is fitted at that length, so that C = Cox W (L - dl) carries the reduced charge of the short channel with the Cox of the 5 um device. The inverter widths at L = 0.26 to 2 um are run as well and kept outside the fit. Their errors in the report are far larger than at 0.13 um, even for Cgg in strong inversion, so the constants must not be used at other lengths.

Verilog-A model
---------------

``veriloga/katto_mos.va`` holds the written form with its body factor and the charge model, for playback in ngspice. ``make osdi`` compiles it with OpenVAF into ``build/osdi/katto_mos.osdi``, and a deck loads it with ``pre_osdi`` in its ``.control`` block. The module ``katto_mos`` has the terminals d, g, s and b and a model parameter ``type`` (1 for NMOS, -1 for PMOS). Every parameter of a geometry is a model parameter, so each geometry gets its own ``.model`` card, and the diffusions are instance parameters.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Kind
     - Source
   * - ``w``, ``l``, ``cox``, ``beta``
     - model
     - the geometry, Cox of the 5 um device, q/kT at 25 C
   * - ``vt``, ``theta``, ``bv``, ``mu0``, ``delta``, ``eta``, ``b0``, ``b1``, ``a_sub``
     - model
     - the written set (``bv`` is the b of Eq. 8, renamed because the bulk terminal is b)
   * - ``gamma``, ``phi``
     - model
     - the body factor of the geometry
   * - ``qvt`` and the charge constants (``qgamma`` is the charge model's gamma)
     - model
     - the step 1 threshold of the geometry and the charge file of its type
   * - ``ad``, ``as``, ``pd``, ``ps``, ``ng``
     - instance
     - the cell netlist's instance line

For a negative VDS in the device's own sense the module exchanges source and drain on the real terminals, so the bulk stays on its node. The charges are computed without the exchange, because the charge model is symmetric by itself, and ``ddt()`` is applied to them outside any branch. ``tests/test_veriloga.py`` compares the compiled current with ``katto.written`` at one operating point in each region (linear, saturation, bridge, sub-threshold, reverse VD and body-biased) for both device types, to 1e-6 relative, and ``tests/test_veriloga_charge.py`` compares the small-signal capacitances with ``afring/device/charge.py``. The planted fault ``va-theta-b-swapped`` of ``signoff/extract.toml`` swaps theta and b in the module's denominator, and the agreement test must fail on it.

Substitution
------------

``afring/cell/substitute.py`` reads a subcircuit from a cell netlist (the kit's ``sg13g2_stdcell.spice`` where it lies, or ``$SIGNOFF_NETLIST``) and replaces every ``sg13_lv_nmos`` and ``sg13_lv_pmos`` instance with a ``katto_mos`` instance of the same nodes. The instance takes the card of its own geometry (type, W, L and ng) and its own ad, as, pd, ps and ng. A geometry without a written set is an error that names the instance and the geometry, and so is an instance with ``m`` other than 1 or without its diffusions. The kit's netlists are read where they lie and are never copied into the repository.

Ring and inverter transfer
--------------------------

``make ring`` runs the project's 11-stage ring of ``sg13g2_inv_1`` and a DC transfer sweep of the cell at 1.08, 1.14, 1.20, 1.26 and 1.32 V, once with the kit's PSP netlist and once with the substituted netlist, from the same deck templates (``decks/ring.cir`` and ``decks/inverter_dc.cir``), and writes ``reports/ring-tt.md``. The ring starts from an operating point with its first node held at 0 V. The transient runs to 12 ns with a fixed maximum step of 1 ps. Halving the step moved the PSP period at 1.2 V by 0.0035% (``tests/test_ring.py::test_halved_time_step``).

The period is the mean interval between the rising crossings of VDD/2 on the first node, after the first two rising edges. A ring oscillates when it shows at least ten full periods after those edges. A ring that does not oscillate gives a period of 0 and an oscillation figure of 0, and its period error counts as 100%, so the bench never stops on it. The trip point is the input voltage at which the output equals the input, interpolated on a 1 mV sweep, and the peak current is the largest supply current of that sweep. The bench prints ``period_error_pct``, ``stages`` (the inverters counted in the ring netlist that was simulated), ``psp_oscillates``, ``compact_oscillates``, the edge counts, ``peak_current_error_pct`` and ``trip_point_error_mv``.

Errors of the current and of the charges can cancel in the period. ``make ring`` therefore runs two more compact rings per supply, with every drain current and then every charge 1% higher, which give the period's sensitivity to each. The supply charge per period moves with the charges and hardly with the current, so the report gives the charges their sensitivity times the supply-charge error against PSP and gives the rest to the current. The peak-current error of the transfer sweep is taken at the trip point only and is not the current error over the swing, so it is shown beside the split and not used in it.

Characterisation and Liberty
----------------------------

The CI sample holds ``sg13g2_inv_1`` and ``sg13g2_dfrbp_1`` only. A sample of ``sg13g2_sdfbbp_1`` (every delay table in full and the constraints at the fast corner, both model sets) took 703 s on six workers and 3897 s of ngspice processor time, about half an hour on the two cores of CI, where the sample of the other two cells already fills its 15 minutes, so the scan flip-flop is characterised by ``make liberty`` only.

``make liberty-sample`` characterises the cells of the CI sample (``sg13g2_inv_1`` and ``sg13g2_dfrbp_1``) twice, with the kit's PSP netlist and with the same netlist after substitution, and writes ``build/liberty/sample/afring_psp_tt.lib`` and ``afring_katto_tt.lib``. The sample holds every delay table in full and the constraint tables of the flip-flop at the fast corner of the grid (18.6 ps by 18.6 ps). ``make liberty-sample-update`` also rewrites the compact sample library's ``arc:sample_katto:`` rows of ``signoff/pending``, copies both libraries to ``liberty/sample/``, runs both sample configurations and writes ``reports/liberty-tt.md``. When the results of ``make liberty`` are not under ``build/liberty/full``, the report keeps the full-table section that it holds, with the run that the section names (``afring liberty-report --keep-full``). The full-table section now in the report comes from ``make liberty`` at commit 6e56156, whose tables took straight input ramps and whose capacitance was the charge over the whole run; ``make liberty`` has not been run with the driver waveform and the present capacitance. ``make liberty`` builds the full tables of the cells of ``FULL_CELLS`` in the Makefile (``sg13g2_inv_1``, ``sg13g2_dfrbp_1``, ``sg13g2_dfrbp_2``, ``sg13g2_sdfbbp_1``, ``sg13g2_dlhq_1``, ``sg13g2_dllrq_1`` and ``sg13g2_slgcp_1``) with both model sets on every core, outside CI, reads both libraries back with OpenSTA and Yosys, which must list every cell with its group and warn of nothing, maps ``designs/gated_latch.v`` onto both, rewrites the ``arc:katto:`` rows and adds every constraint point to the same report, with each cell's median error against the kit's typical tables at the kit's own grid points (``afring/cell/kit_tables.py``, the afring table interpolated there).

``make constraints-slow`` searches the setup and hold of ``sg13g2_dllrq_1`` and ``sg13g2_dfrbp_1`` at the slowest constrained slew of the kit's grid (2.51 ns) by its slowest and its fastest related slew (2.51 ns and 18.6 ps), with both model sets and the written sets of the model file, by ``afring constraints --point -1 -1`` and ``--point -1 0`` with ``--results``, outside CI, in about four minutes on eight workers. A change of the written form's sub-threshold shape shows first at these corners, while the sample's constraints at 18.6 ps by 18.6 ps hardly move. ``make liberty-sample-update`` and ``make liberty`` then write the records as the section Slow-slew constraint points of ``reports/liberty-tt.md`` and set or drop ``miss:slow-constraints`` in ``signoff/pending``, which names every point more than 3 ps from PSP on an arc that the full compact library keeps. A miss on an arc that the full library leaves out is marked so in the table and stands under its ``arc:katto:`` row. Without the records, the report keeps the section that it holds (``afring liberty-report --keep-slow``). In the run that ``reports/liberty-tt.md`` names, every point of ``sg13g2_dllrq_1`` holds 3 ps (the largest +2.50 ps, D falling at 2.51 ns by 2.51 ns), and the three points of ``sg13g2_dfrbp_1`` that miss (-3.42, -4.38 and -7.84 ps) lie on its hold arc, which the full compact library leaves out.

The benches read the delay and slew thresholds, the slew derating and the 7x7 index grid of the delay template from the header of the kit's typical Liberty file, and nothing else from it. Every input edge is the driver waveform of the libraries (``afring/cell/waveform.py``): the rising and the falling output of ``sg13g2_inv_1``, driven by a straight ramp at the kit's second slew index (96.6 ps) into four of its own inputs, from one PSP run at the start of each characterisation, taken at 2%, 5%, 10% to 90% in tenths, 95% and 98% of the swing and continued to 0 and 100% along its first and last segment, which leaves out the slow approach of the last 2% to the rail, where no threshold of the tables lies and which would lengthen every bench run. An edge is that waveform scaled so that its time between the slew thresholds (20% and 80%) is the table's slew, and placed by its 50% crossing. Both model sets take the same edges, and both libraries carry them as ``normalized_driver_waveform`` groups (``afring_driver_rise`` and ``afring_driver_fall``, a row for each slew of the tables), which every cell names with ``driver_waveform_rise`` and ``driver_waveform_fall``, so that signoff simulates the tables with the same edges. Against a straight ramp of the same slew, the waveform starts slowly, makes its first half faster, stalls around 60% to 70% where the four loads switch and pull on it through their gate-drain overlap, and takes 1.5 to 1.8 times as long after its 50% crossing as before it. A cell inside a design is driven by another cell, whose edge has this form, so the tables are made with it. The output drives a capacitor of the table's load. One transient per input edge, slew and load gives the delay (input 50% to output 50%) and the output transition (20% to 80%). The maximum step is fixed at 1 ps, and the stop time is rounded up to whole steps. ngspice can give up a transient with "timestep too small" just before its stop time. The runner takes such a run as complete when it stopped within one maximum step of the stop time, and it fails every transient whose written time ends earlier. Halving the step moved no delay or transition at the grid's corners by more than 0.03 ps (``tests/test_bench.py::test_halved_time_step``).

A table starts on the kit's grid. At the centre of every grid cell a further run is compared with the bilinear interpolation of the table, as STA tools interpolate, and where it misses by more than 5% and 2 ps, the cell gains a grid point on one axis, for at most four rounds. The axis is read from the midpoints of the cell's edges. The load midpoint is run at the cell's two slews first, and when one of them misses, the centre's load is added (the next grid holds these runs already). Otherwise the slew midpoint is run at the cell's two loads, and the axis whose edge midpoints interpolate worse, as a share of the bound, gains its centre value. The misses of the sample lie on the light-load column of the tables, where the delay bends with the load, so a grid grown on both axes in turn spent most of its runs on slews that no miss asked for. The driver waveform puts corners between the steps at every slew, so an added slew is kept to the nearest femtosecond (``measure.snapped_slew`` moves it to a straight ramp of whole picoseconds only for a library of straight ramps). Both model sets share one grid, so that every point of the compact library has a PSP value at the same point.

The input pin capacitance is taken from one edge each way at the first slew of the kit's grid and its lightest load (``delay.capacitance``). It is the mean of two figures: the charge that the pin draws from the start of its edge to the edge's 50% crossing over half the swing, which is the load that a driving cell sees up to its own delay threshold, and the charge over the whole edge over the swing, which also holds the charge that the cell's own switching draws through its gate-drain overlap while the edge goes on, and which slows the driver's edge after its 50% crossing. A table lookup takes one capacitance for both the driver's delay and its output slew, and the mean serves both. The charge that flows after the edge has ended is left out, because neither the driver's delay nor its slew sees it. signoff's capacitance check takes the charge over the whole run, which holds it, so both sample configurations declare this definition under ``[models] differs``. On ``sg13g2_inv_1`` A the capacitance is 2.93 fF (2.99 fF rising, 2.86 fF falling), against the kit's 2.87 fF, and on ``sg13g2_dfrbp_1`` it is 2.76 fF on CLK, 1.21 fF on D and 3.68 fF on RESET_B (the PSP sample library, from the run that ``reports/liberty-tt.md`` names). The port paths of ``afring paths`` check the definition against whole paths (Timed paths). Leakage is the power that every source delivers at each input state, the supply and the input driver, from an operating point, because the gate current of the input devices flows from the driver, and ``cell_leakage_power`` is the mean of the states. The compact model has no gate current, so its leakage at A = 1 is 28.05% under PSP's, past the specification's factor of 1.35 (25.93% under), and the compact library carries no leakage of the cell (``miss:gate-leakage``; see Flip-flops for the rule).

Before the compact library is written, every table point of every compact arc is compared with the PSP value at the same point. An arc with a point off by more than 5% and more than 2 ps is left out of the compact library and stands in ``signoff/pending`` under ``arc:sample_katto:CELL/RELATED/PIN`` for the sample, or ``arc:katto:`` for the full tables, with its worst point and error.

``afring/cell/liberty.py`` writes each library from the bench results and the cell descriptions of ``afring/cell/cells.toml`` (pins, directions, functions, supplies and arcs, in Liberty's names): the units, the thresholds, one operating condition, the cell area from the kit's LEF, ``pg_pin`` groups, pin capacitances, ``timing`` groups with ``related_pin``, ``timing_type`` and ``timing_sense``, and ``leakage_power`` per state. ``liberty.interpolate`` is the one table interpolation of the project. ``liberty.map_with_yosys`` maps a design with Yosys and ABC onto a library. ABC refuses a library of fewer than three cell functions, so the mapping runs on a copy with four costly extra cells (inverter, buffer, two-input NAND and NOR), and any extra cell left in the result fails the mapping, as does any unmapped cell.

Flip-flops
----------

A cell with an ``ff`` group in ``afring/cell/cells.toml`` is characterised by input sequences rather than single edges. The description names the state variables, ``clocked_on``, ``next_state``, ``clear`` and ``preset`` in Liberty's terms, and the benches take every role from it: the clock pin and its active edge, the data pin and the levels of the other inputs at which ``next_state`` follows it, and the active level of each asynchronous pin. Every input edge is the driver waveform, placed by the time at which it crosses the library's input threshold, driven through 1 mOhm. An edge that starts before the one before it on the same pin has ended takes over where the two meet, the lower of the two for a falling edge and the higher for a rising one, so that a pulse narrower than its edges turns there. A source placed directly on a pin can stop a settled run with a time step too small at the next ramp corner ("trouble with node vdd#branch"), and the resistor removes that. Every output carries the table's load.

.. list-table:: Runs of ``sg13g2_dfrbp_1``
   :header-rows: 1

   * - Tables
     - Run
   * - CLK to Q and Q_N (``rising_edge``)
     - RESET_B asserted at the start and released, then a 1 and a 0 stored by two clock edges at the table slew, each followed by a settling time of 0.5 ns plus 12 ns per pF
   * - RESET_B to Q (``clear``) and to Q_N (``preset``)
     - a 1 stored by a fast clock edge, CLK and D set to a side state, then RESET_B asserted at the table slew
   * - setup, hold, recovery, removal, pulse width
     - one run per trial of a search, with every output at 5 fF
   * - input capacitance
     - each input rising and falling at the first slew of the grid, with the other inputs quiet, by the rule of ``delay.capacitance``
   * - leakage
     - each of the 12 states (every input state with either stored value, and the cleared value only while RESET_B is low) reached by a transient, then held at an operating point by node sets of the cell's nets at the transient's end

A cell described as ``like = "OTHER"`` takes the whole description of another cell that is described in full, as ``sg13g2_dfrbp_2`` takes that of ``sg13g2_dfrbp_1``, and may have no key of its own.

Where ``next_state`` names more inputs than the data pin and the clock, as in the scan flip-flop ``sg13g2_sdfbbp_1`` (``(SCE&SCD)|(!SCE&D)``), each arc states in ``when`` the level of every other synchronous input, as a conjunction of pins and inverted pins. The runs of the arc hold those levels, the clock arcs' ``when`` gives the levels at which a value is stored through the data pin before a check, and ``when`` is written into the arc's timing group. A side input that a ``when`` leaves open, one that it names without need, and a ``when`` at which ``next_state`` does not depend on the checked pin are errors. The setup of SCE is run at D high and SCD low, so that SCE rising stores a 0 and SCE falling a 1.

.. list-table:: Arcs of ``sg13g2_sdfbbp_1`` and their ``when``
   :header-rows: 1

   * - Arcs
     - ``when``
   * - CLK to Q and Q_N, setup and hold of D, recovery and removal of RESET_B and SET_B, pulse width of CLK
     - ``!SCE&!SCD``
   * - setup and hold of SCD
     - ``SCE&!D``
   * - setup and hold of SCE
     - ``D&!SCD``
   * - RESET_B and SET_B to Q and Q_N, pulse widths of RESET_B and SET_B
     - none, every level of CLK, D, SCD and SCE is run and the largest value kept

The clear and preset arcs of ``sg13g2_sdfbbp_1`` are screened at the 16 levels of CLK, D, SCD and SCE, and its leakage is given for 80 states: every level of the four with either stored value while RESET_B and SET_B are high, with the forced value while one of them is low, and with the levels of ``clear_preset_var`` while both are low.

A cell with both ``clear`` and ``preset`` gets ``clear_preset_var1`` and ``clear_preset_var2`` from its own runs: one asserts RESET_B and then SET_B, the other the reverse order, and each state variable's letter is read from its output at the end (within 10% of a rail). The two orders must agree, and the letters of each model set are written into that library. In a leakage state with both asserted, the outputs must stand at those letters.

The leakage of each state is compared with PSP's before the compact library is written, and a cell whose compact leakage is off PSP's by more than the specification's factor of 1.35 in any state is written without leakage in the compact library. The compact model carries no gate current, so the compact leakage of ``sg13g2_dfrbp_1`` is 19% to 35% under PSP's, past the factor in 7 of its 12 states, and is left out (``miss:gate-leakage``).

The slowest side state of the clear arcs changes across the grid (CLK low at the fast slews, CLK high at the slow ones, by up to 23% at 2.5 ns), so every side state is run at the four corners of the grid, every state that is the slowest at a corner is run on the whole grid, and each table takes the largest value at each point. The clock arcs and the clear arcs grow their grids apart, by the between-point rule of the single-input cells. The maximum step of the flip-flop runs is 2 ps. Halving it moves no delay or transition of the clock and clear arcs by more than 0.1 ps at the grid's corners of 18.6 ps, 1 fF and 2.51 ns, 0.3 pF (``tests/test_bench.py::test_flip_flop_halved_time_step``), and no crossing of Q that a constraint run's checked edge causes by more than 0.05 ps (``tests/test_constraint.py::test_halved_time_step``, one point of each check).

Constraints
~~~~~~~~~~~

A constraint table is named by the transition of the constrained pin, as Liberty names it. The hold ``rise_constraint`` is D rising after the clock edge, so the flip-flop must still store the 0 that D held before the edge, and the setup ``rise_constraint`` is D rising before it, to store a 1. The values are the time from the constrained pin's threshold crossing to the clock's (setup, recovery) or from the clock's to the constrained pin's (hold, removal), and the width between the two threshold crossings of a pulse.

``tests/test_constraint.py::test_hold_rise_constraint_is_data_rising_after_the_clock`` builds PSP runs from this definition. A run 1 ps after the committed hold ``rise_constraint`` of the PSP sample library must pass and a run 1 ps before it must fail, so an exchange of the two hold tables (about -44 ps and -22 ps at the fast corner) fails the test. The 1 ps margin covers the different history of the hand-built runs, which moves the boundary by about 0.1 ps.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - setup, hold, recovery
     - the new value is stored (Q within 10% of its rail at the end of the run) and CLK to Q is at most 10% over its value with the data or the release far from the edge, 1 ns beyond the end of the ramps
   * - removal
     - Q stays within 10% of the supply of its cleared level from the clock edge to the end of the run
   * - pulse width
     - Q reaches the new value and keeps it to the end of the run

A pushout has no value in a passing removal, because Q does not move, so removal is judged by the held output as a latch hold is. A reference run with the data far from the edge that does not store the new value is an error, never a default. The pulse width of the clock is the larger over both stored values, and that of RESET_B the larger over every level of CLK and D. A pulse narrower than its ramps turns where the two ramps meet.

Each point is found by a bracketed search. The bracket is checked first by a passing and a failing run and widened by doubling steps until it holds. Inside it, a run goes where the line through the two ends' pushout metrics crosses zero, and once the bracket is under 2 ps, two runs go 0.1 ps either side of that estimate. Where an end has no metric (no capture, a held output or a pulse) or a secant step failed to halve the bracket, the bracket is halved. The search ends when the bracket is below 0.25 ps and reports its passing end. Reaching 24 runs first is an error. A PSP search of the sample is seeded with a 1 ps bracket around the value of the committed PSP sample library. The full tables are searched row by row, and a PSP search there is seeded with an 8 ps bracket around the point to its left moved by the step between the two points above, or, along the first row and column, around a line through the two points before it. A compact search is seeded with a 4 ps bracket around the PSP value at the same point. Where a side state decides the value (a pulse width), every state is first run at the low end of the seed's bracket, and only the states that fail there are searched.

Before the compact library is written, every compact constraint point is compared with the PSP value at the same point. An arc is kept only when its difference plus 0.5 ps, the brackets of the two searches, is within 3 ps at every point, because the ``compare`` bench searches PSP again. An arc that misses is left out of the compact library and stands in ``signoff/pending`` under ``arc:sample_katto:`` or ``arc:katto:`` with its worst point.

The comparison is needed because the 5% device gate cannot hold 3 ps at slow slews. In the design review of the plan, a 5% change of NMOS current moved the setup of ``sg13g2_dfrbp_1`` by 17 ps at a 2.51 ns data slew and by 4 ps at 18.6 ps slews. At that data slew, 1 mV of inverter trip point cost 3.5 ps (design review of the plan, Review of the revised plan). For this reason the trip point and the peak current of ``sg13g2_inv_1`` are compared with PSP in the ring bench (see Ring and inverter transfer) before any cell is characterised.

``python3 -m afring constraints --cell sg13g2_dfrbp_1 --timing-type setup_rising`` runs only the searches of the given constraint types at one point of the kit's constraint grid with both model sets, prints every difference and exits with 1 when the keep rule would leave an arc out. The point is the fast corner unless ``--point CONSTRAINED RELATED`` gives the indices into the kit's slews (``--point -1 0`` is a 2.51 ns data slew against an 18.6 ps clock, the slow-slew point of the cell-region changes); an index outside the grid is an error. The planted fault ``master-latch`` of ``signoff/sample_katto.toml`` gives XN8 of the master latch twice its length in the substitution step, and this command must report the ``setup_rising`` arc left out. Run by hand on a copy with the patch (commit f2782e5), it moved the compact setup of a stored 1 from PSP's 119.11 ps to 135.95 ps (+16.84 ps) and that of a stored 0 by +3.17 ps, so the stored 1 alone would catch it. The fault sits on XN8 because not every master-latch device moves setup past the bound. In the design review of the plan, doubling XN8 moved the fast-slew setup by +17.8 ps, while XN4 of the master transmission gate moved it by -0.5 ps and XN6 by +2.4 ps.

Latches and clock gates
-----------------------

A latch is described by a ``latch`` group in ``afring/cell/cells.toml`` with ``state``, ``enable``, ``data_in`` and, where the cell has them, ``clear`` and ``preset``, in Liberty's names. The enable must be one input pin or its inverse (``GATE`` in ``sg13g2_dlhq_1``, ``!GATE_N`` in ``sg13g2_dllrq_1``). The writer gives the group the keys of the description in that order, quoted as in the ``ff`` group, and a latch with both a clear and a preset takes ``clear_preset_var1`` and ``clear_preset_var2`` from its results, as a flip-flop does. The D to Q arc is described as ``combinational`` and the enable arc as ``rising_edge`` or ``falling_edge``, and OpenSTA turns them into its latch arcs.

A clock gate is described by ``clock_gate = { state = "IQ" }``, the name of the latched enable, and by four pin attributes, each on exactly one pin of the cell. Every pin must carry one of them, and the clock pin must also be a clock. The output has no ``function``, because the writer builds its ``state_function`` from the style of the results.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Pin of ``sg13g2_slgcp_1``
     - Direction
   * - ``clock_gate_clock_pin``
     - CLK
     - input
   * - ``clock_gate_enable_pin``
     - GATE
     - input
   * - ``clock_gate_test_pin``
     - SCE
     - input
   * - ``clock_gate_out_pin``
     - GCLK
     - output

The results of a clock gate carry the key ``clock_gate`` with the style of the cell, which must come from the cell's own bench runs. Any other style, a clock gate without the key and any other cell with it are errors. The writer gives the cell ``clock_gating_integrated_cell``, a ``statetable`` of the latch, an internal pin for the state (``direction : internal`` with ``internal_node``) and the four attributes as ``true`` on their pins. In both styles the latch is transparent while the clock is low and holds (``N``) while it is high. The rows are generated from the style with the pin names of the description.

.. list-table::
   :header-rows: 1

   * - Style
     - Latch input while CLK is low
     - ``statetable`` inputs
     - GCLK ``state_function``
   * - ``latch_posedge_precontrol``
     - GATE or SCE
     - ``"CLK GATE SCE"``
     - ``CLK&IQ``
   * - ``latch_posedge_postcontrol``
     - GATE
     - ``"CLK GATE"``
     - ``CLK&(IQ|SCE)``

The leakage states of a latch or a clock gate may name every pin of the cell, as those of a flip-flop may. OpenSTA does not check the names in a ``state_function``, so ``tests/test_latch_liberty.py`` checks the written function against the description.

``liberty.cell_kinds_with_sta(path)`` shows how OpenSTA classes each cell of a library. It links a netlist with one unconnected instance of every cell and returns ``clock_gate`` where ``get_property $inst is_clock_gate`` is true (a cell with ``clock_gating_integrated_cell``), ``latch`` for the cells that ``all_registers -level_sensitive -cells`` lists, ``flip_flop`` for those of ``all_registers -edge_triggered -cells`` and ``combinational`` for the rest. ``report_lib_cell`` also lists the arcs of a latch as ``Latch D to Q`` and ``Latch En to Q``. In OpenSTA 3.1.0 a library cell has no property that tells a latch or a clock gate, so the instances are needed.

You can map a design with clock-gated registers and latches with ``liberty.map_gated_with_yosys(verilog, liberty, top, mapped)``. It runs ``synth``, then ``clockgate -liberty``, which turns each group of flip-flops with an enable into a clock gate and plain flip-flops, then ``dfflibmap -liberty`` for the flip-flops and latches, and ABC on the padded copy. It writes the mapped Verilog to ``mapped`` and returns the count of each cell. ``liberty.check_mapped_with_sta(verilog, liberty, top, clock)`` reads that netlist with OpenSTA, clocks it at the given port with zero input and output delays, runs ``report_checks`` and returns the kind of each cell. Any warning fails it. ``designs/gated_latch.v`` maps onto a library of ``sg13g2_inv_1``, ``sg13g2_dfrbp_1``, both latches and ``sg13g2_slgcp_1`` as follows.

.. list-table::
   :header-rows: 1

   * - Part of ``gated_latch``
     - Cells
   * - four flip-flops with ``load`` as enable and ``rst_n`` as reset
     - one ``sg13g2_slgcp_1`` (SCE tied low) and four ``sg13g2_dfrbp_1``
   * - latch transparent while ``gate`` is high
     - ``sg13g2_dlhq_1``
   * - latch with ``rst_n`` as reset
     - ``sg13g2_dllrq_1`` and one ``sg13g2_inv_1`` for GATE_N

The mapping fails where the library lacks a cell that the design needs. Without a clock gate, the enable flip-flops (``$_DFFE_PN0P_``) are named as unmapped. Without any latch, Yosys cannot legalize ``$_DLATCH_P_`` and stops. Without ``sg13g2_dllrq_1`` alone, the reset is built from padding gates, which fail the mapping as in ``map_with_yosys``.

Latch and clock-gate benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches read a latch as a flip-flop clocked by its enable. The edge that opens the latch is the edge of the enable arc (GATE rising in ``sg13g2_dlhq_1``, GATE_N falling in ``sg13g2_dllrq_1``), and the value is stored at the edge that closes it, to which setup, hold, recovery and removal are taken (``setup_falling`` and ``hold_falling`` of D to GATE, ``setup_rising`` to GATE_N). A clock gate is read as a flip-flop of its clock that stores GATE or SCE at the rising edge, and whose output is the stored value while the clock is high and low while it is low. A check whose timing type names the other edge of the related pin is an error.

.. list-table:: Runs of the latches and the clock gate
   :header-rows: 1

   * - Tables
     - Run
   * - GATE to Q, GATE_N to Q (``rising_edge``, ``falling_edge``)
     - as the clock arcs of a flip-flop, the enable opening the latch at the table slew after D has moved with the latch closed; ``sg13g2_dlhq_1``, which has no clear, starts with the latch open and closes it at once
   * - D to Q (``combinational``)
     - the latch open from the start, D rising and then falling at the table slew
   * - RESET_B to Q (``clear``)
     - a 1 stored through the open latch, the latch closed, GATE_N and D set to a side state, then RESET_B asserted at the table slew. A side state in which the open latch would already hold a 0 is not run
   * - CLK to GCLK (``combinational``)
     - GATE high and SCE low, CLK rising and then falling at the table slew
   * - clock-gating style
     - one run of ``sg13g2_slgcp_1`` per model set, below
   * - leakage
     - every input state with either stored value, with the cleared value while RESET_B is low, and with the value that an open latch follows (6 states of ``sg13g2_dlhq_1``, 10 of ``sg13g2_dllrq_1`` and 12 of ``sg13g2_slgcp_1``, in which GCLK is low while CLK is low)

The checks of a latch and a clock gate are judged by the output, Q or GCLK, in one run per trial, each output at 5 fF.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - latch setup, latch recovery
     - the new value is stored after the closing edge, and D to Q (RESET_B to Q) is at most 10% over its value with D (the release) 1 ns beyond the end of the ramps before the closing edge
   * - latch hold, latch removal
     - Q stays within 10% of the supply of its stored level from the closing edge to the end of the run
   * - clock-gating setup of a 1 (``rise_constraint`` of GATE and SCE)
     - GCLK pulses, and CLK to GCLK is at most 10% over its value with the enable far from the edge
   * - clock-gating setup of a 0, clock-gating hold of a 0
     - GCLK stays within 10% of the supply of ground from the clock edge to the end of the run
   * - clock-gating hold of a 1 (``fall_constraint`` of GATE and SCE)
     - GCLK rises with CLK to within 10% of the supply and stays there to the end of the run
   * - pulse width of GATE and GATE_N
     - Q reaches the value of D and keeps it after the latch has closed, the larger over both values
   * - pulse width of RESET_B
     - Q falls and stays low, with the latch closed, the larger over both levels of D
   * - high pulse of CLK
     - GCLK rises to within 10% of the supply and falls back to within 10% of ground, with a 1 stored
   * - low pulse of CLK
     - the next high phase shows the enable that the low phase took, the larger over both values

The GATE checks of the clock gate hold SCE low (``when : "!SCE"``) and the SCE checks hold GATE low (``when : "!GATE"``). Before a setup, the cell holds the old value and the data is at its old level. Before a hold that is judged by a held output, the cell already holds the value to be kept, with the data at its level, so that no output edge precedes the check. An open latch leaves a node between two series devices of its feedback floating, and that node keeps its level from the last close, so the history of a run moves a hold by about 2 ps. The setup and hold runs store the starting value by opening and closing the latch before the check, and the hand-built runs of ``tests/test_latch.py`` do the same.

The style run of the clock gate moves GATE and then SCE while CLK is high and reads GCLK, within 10% of a rail, at the end of every phase. GCLK must stay low while the gate is disabled, must not follow GATE within the high phase in which it moves, and must follow it in the next high phase, which makes the style ``latch_posedge``. SCE that GCLK follows within the same high phase enters after the latch (``postcontrol``), and SCE that it follows only in the next one enters before it (``precontrol``). Levels that fit no ``latch_posedge`` style are an error. Both model sets give ``latch_posedge_precontrol`` for ``sg13g2_slgcp_1``, and the benches of a clock gate take that style only.

In the full tables (``make liberty`` at commit 6e56156, ``reports/liberty-tt.md``), every compact delay and slew point of the three cells is within 5% or 2 ps of PSP, and 10 of their 14 compact constraint arcs are left out and listed under ``arc:katto:``. The setup, hold and both pulse widths of ``sg13g2_dllrq_1`` are kept. Every arc that is left out misses at a 2.51 ns slew of the constrained or the related pin, as the flip-flops' arcs do, and the largest miss is the 2.51 ns high pulse of CLK of ``sg13g2_slgcp_1`` (+10.00 ps).

A mapping of ``designs/gated_latch.v`` runs in ``afring characterise`` onto every written library that holds a latch and a clock gate, and the mapped netlist is read by OpenSTA with no warning. Every written library is also read back with ``liberty.cell_kinds_with_sta``, and each cell must be the flip-flop, latch, clock gate or combinational cell that its description makes it.

Timed paths
-----------

``designs/pipeline.v`` is a structural netlist of four ``sg13g2_dfrbp_1`` (``r1`` to ``r4``) joined by chains of 1, 3 and 7 ``sg13g2_inv_1``, with the Q of ``r2`` also driving four inverters. Every chain holds an odd count of inverters, so each D pin follows the inverse of the Q before it. ``designs/pipeline.spef`` gives every net a lumped wire capacitance of 1 fF plus 0.5 fF per input pin on the net. It is written by ``python3 -m afring spef designs/pipeline.v designs/pipeline.spef``, which you run again after an edit of the netlist (a test compares the two). The capacitance sits on the driver pin, and every load pin is tied to it by a 1 mOhm resistor, because OpenSTA drops the wire capacitance of a net whose loads no ``*RES`` line reaches, without a warning.

``designs/pipeline_buffered.v`` is the same pipeline with its clock and its data input each driven through two ``sg13g2_inv_1``, so that every register pin is driven by a cell, and ``designs/pipeline_buffered.spef`` is written the same way. The transient finds the clock port of a design through buffers and inverters (``design.source_port``), and a D pin that an input port drives through them alone starts its path at the port, so it is not compared.

``python3 -m afring paths`` times the three register-to-register paths of each pipeline, rising and falling at the D pin, in two ways:

.. list-table::
   :header-rows: 1

   * - Side
     - How
   * - PSP transient
     - one ngspice run of the whole design, rendered from the Verilog (``decks/design.cir``) with each cell's port order from the kit's SPICE file and the same wire capacitors. Every port is driven by the libraries' driver waveform, which both must carry alike. CLK makes edges at the kit's first slew index (18.6 ps), ``rst_n`` is released at 0.25 ns and ``din`` toggles at every falling clock edge, with rising clock edges at 1, 2, 3 and 4 ns, so every D pin rises and falls twice after reset. An arrival runs from the CLK port's 50% crossing to the D pin's.
   * - OpenSTA
     - each written library with the Verilog and the SPEF, ``create_clock`` on the port, ``set_propagated_clock`` and ``set_input_transition`` at the same 18.6 ps, and ``report_checks -unconstrained -from [get_clocks clk] -rise_to PIN -digits 6`` (and ``-fall_to``). ``-unconstrained`` finds the path to a pin whose setup arc is left out of a library, and ``-from`` keeps the clear arc of ``rst_n`` out of the report.

A path passes when OpenSTA's arrival lies within 10% of the transient's, for every time that the transient makes the edge. The paths of ``designs/pipeline.v`` give the figures that signoff bounds, and those of the buffered pipeline fail the command when one misses (``buffered_psp_worst_error_pct`` and ``buffered_katto_worst_error_pct``).

``designs/ports.v`` holds the port paths: each port ``a_*`` drives one ``sg13g2_inv_1`` whose output drives one or four pins of one kind, with no wire, ``sg13g2_dfrbp_1`` D (CLK held low by ``clk``, RESET_B held high by ``hold``), ``sg13g2_dfrbp_1`` RESET_B (CLK low, D high) or ``sg13g2_inv_1`` A, each load inverter's output an open output port. ``afring/cell/ports.py`` times every case at two port slews, the kit's first and third slew index (18.6 ps and 174 ps): one PSP transient per slew drives each port by the libraries' driver waveform at that slew, rising at 0.5 ns and falling at 1.5 ns, and OpenSTA reads each library and the Verilog with no SPEF, ``create_clock`` on ``clk``, ``set_input_transition`` at the slew, ``set_input_delay 0`` and ``set_output_delay 0``, and reports ``-from`` the port. An arrival runs from the port's 50% crossing to the endpoint's: the register pin (D rising and falling, RESET_B rising as it releases), or the first load inverter's output port for an A pin. The command prints ``psp_port_worst_error_pct``, ``katto_port_worst_error_pct`` and ``port_edges_compared`` (20 edges with each library), which locked rows bound at 10%. An edge that one side never makes counts in ``unmatched_edges`` and fails the command. OpenSTA then writes the SDF of each library (``write_sdf -digits 6``), and a fresh OpenSTA reads the Verilog, the library, the SPEF and the SDF, which must annotate every delay arc, and gives the same arrivals within 0.1 ps. Every error or warning of these reads counts in ``read_warnings``. Finally ``designs/counter.v``, a 4-bit Johnson counter with an asynchronous active-low reset, is mapped by Yosys onto each library (``dfflibmap``, then ABC), and every cell left unmapped counts. ``dfflibmap`` takes the inverted bit from ``Q_N``, so the counter maps onto four ``sg13g2_dfrbp_1`` and no gate. ``signoff/paths.toml`` runs the command as the bench ``paths`` with both sample libraries, and its locked spec rows bound the figures that it prints.

Sign-off
--------

``signoff run signoff/extract.toml`` runs ``python3 -m afring extract`` as the command bench ``fit``, on the header and the devices netlist that signoff supplies, and judges the figures that it prints against the locked limits. Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that every failing item stands in ``signoff/pending``. Two spec rows of the project's own check that the reported threshold keeps the device's sign: the worst difference between VT and a constant-current threshold read from the raw VD = 20 mV sweep must stay under 150 mV. The planted faults of the configuration (theta and b swapped in Eq. 8, the PMOS sign dropped, and theta and b swapped in the Verilog-A denominator) are patches under ``tests/cases/faults/``.

``signoff run signoff/ring.toml`` runs ``python3 -m afring ring`` as the command bench ``ring`` at five corners, tt at 1.08, 1.14, 1.20, 1.26 and 1.32 V. The PSP side includes ``$SIGNOFF_NETLIST`` as it is, and the compact side passes it through the substitution first, so both sides simulate the cell that signoff supplies. The period (10%) and the peak current (5%) are accuracy gates, and the trip point (1 mV) and a period goal of 1% are stretch rows, which gate nothing. The planted fault ``ring-ten-stages`` builds the ring of ten inverters, which latches, and the stage count and the oscillation figure must fail on it while the bench still prints them. The ring configuration reads the model sets under ``build/models/tt``, which ``make models`` makes without touching the committed report and pending rows.

``signoff/sample_psp.toml`` and ``signoff/sample_katto.toml`` sign off the two sample libraries, which ``make ci`` builds afresh, with ``[[rebuilt]]`` entries against the committed copies under ``liberty/sample/``. signoff simulates every library again with the kit's PSP netlist, so the arcs check of the compact library compares the compact model with direct transistor-level runs, and its ``reference`` check gives the median error against the kit's typical tables. The command bench ``compare`` of ``sample_katto.toml`` runs PSP again at every table point of the compact library's written arcs, on the header and netlist that signoff supplies, and prints ``points_over_bound`` and ``points_compared``. It also searches PSP again at every written compact constraint point, seeded from the PSP value of the characterisation, and prints ``setup_points_over_bound``, ``hold_points_over_bound``, ``recovery_removal_points_over_bound`` and ``pulse_width_points_over_bound`` (a difference over 3 ps) with the counts of the points compared, which locked rows bound. ``make ci`` first runs ``extract``, takes the DC model sets that its bench wrote (``make signoff-models``), so that CI extracts once, fits the charge model and builds the sample libraries, and then runs ``ring``, ``sample_psp``, ``sample_katto`` and ``paths``. The bench writes the same model files as ``make models``, to the last digit, since only the header differs and it loads the same MOS section.

The long steps print a line per group of runs on standard error, with the runs done out of those planned: every 20 runs of a delay, leakage, sweep or band group, every point of a constraint table, and every four runs of the rings (for example ``sg13g2_dfrbp_1 delay runs: 40 of 144 runs done``). signoff prints a bench's output only when the bench ends, so ``make ci`` sets ``AFRING_PROGRESS`` to ``build/progress.log``, to which every progress line is also appended, and follows that file into the CI log while signoff runs.

Package layout
--------------

The package is split by stage of the data flow, and each folder imports only from the folders below it in the table. ``afring/cli.py`` sits on top. It parses the arguments, calls one function per subcommand and writes the rows of ``signoff/pending`` from what each stage returns, so no stage imports ``afring/pending.py``. Three import-linter contracts in ``pyproject.toml`` hold this: a ``layers`` contract (cli above cell above device above spice), an ``acyclic_siblings`` contract under which no two modules import each other, directly or round a loop, and a ``forbidden`` contract that keeps the three stages from importing ``afring.pending``. ``tests/test_layers.py`` runs them and plants an upward import, a loop and an import of the pending list in a copy of the package, each of which must break its contract.

.. list-table::
   :header-rows: 1

   * - Folder
     - Stage
     - Contents
   * - ``afring/``
     - command line
     - ``cli.py`` and ``pending.py``
   * - ``afring/cell/``
     - substitution, cell benches, Liberty and the ring
     - ``substitute.py``, ``logic.py``, ``sequence.py``, ``delay.py`` (combinational and sequential delay benches), ``measure.py`` (crossings, subcircuit ports and step constants shared by the delay and constraint benches), ``waveform.py`` (the driver waveform of the input edges: its PSP run, its scaling to a slew and its Liberty groups), ``constraint.py``, ``characterise.py`` (the characterisation that drives the benches, with the bodies of ``afring characterise``, ``afring compare`` and ``afring constraints``), ``liberty.py``, ``kit_tables.py``, ``ring.py``, ``design.py`` (the structural Verilog reader, the SPEF writer and the PSP transient of a design), ``sta.py`` (OpenSTA arrivals, the SDF round trip and the Yosys mapping of the counter), ``paths.py`` (``afring paths``), ``ports.py`` (the port paths of ``designs/ports.v``), ``report.py`` (Liberty and ring reports) and ``cells.toml``
   * - ``afring/device/``
     - sweeps, extraction, charge model and playback
     - ``katto.py``, ``sweep.py``, ``extract.py``, ``lengths.py``, ``charge.py``, ``cv.py``, ``playback.py``, ``plot.py``, ``report.py`` (the extraction report) and ``geometries.toml``
   * - ``afring/spice/``
     - ngspice runs and the kit
     - ``runner.py`` (the only place ngspice starts, with the progress lines of long steps), ``raw.py``, ``kit.py`` (kit paths, corner headers and ``.spiceinit``) and ``netlist.py`` (SPICE numbers and subcircuits of a netlist file)

The fault patches of the sign-off configurations lie under ``tests/cases/faults/``, beside the other test decks.
