Design review
=============

Each finding of the reviews of Drytick's plan, first cut and first release, with its failing
case, its severity, the fix (or the reason for none) and the test or run that covers it. R1-R8
come from the review of the architecture, S1-S2 from the second review of the plan, L1-L8 from
the review of the first cut, M1-M5 from the review of the revised plan, P1-P4 from the review of
the PMOS trim array, and W1, D1, J1, T1, E1, F1 and S1 (release) from the review of the first
release. C1-C10 come from the reviews of the temperature converter's plan; its logic is built and its
analog cell is not, so most of them are open. Results name their run: ``signoff sim signoff/drytick.toml BENCH --corner
C`` for single benches, "CI" for ``bash .ci/run`` on a clean clone of the commit named in the
README. A result marked pending is on signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and latest result
   * - R1
     - Trim gate line grounded in power-down recharges from I_ref in ~48 us, so wake and cold
       start fail; gate-side switching disturbs the line at every code step.
     - high
     - Drain-side steering only, lines float in power-down, unit sigma from the accuracy budget,
       wake boost.
     - wake from every line at its rail at codes 4 and 59, extracted core, wake boost built:
       11.18, 9.80 us, 9.77, 9.71 us, 11.16, 8.45 us (typ | slow | fast, codes 4 and 59, CI);
       codestep (32, 16, 24), goal 15 us: 4.4, 2.9, 4.2 us at typ, slow, fast (``signoff sim
       signoff/drytick.toml codestep --corner typ,slow,fast``); core_start on the drawn core:
       6.65, 9.75, 11.69 us from the ramp (CI). Unit w=1.4u l=5.6u: 2.85% current sigma at ss,
       -10 C, 2.86% at ff, -10 C (``make unit-sigma``), within the budget's 3%.
   * - R2
     - The ring's fall is contention-limited; a small PTAT share leaves ~-1,300 ppm/K.
     - high
     - The overdrive term in the equation, a PTAT share sized against it, R_v and R_p both rppd.
     - ring: ring_ov_ratio 0.38, 0.39, 0.42 at -10, 27, 80 C and -0.80..+0.80% over the supply
       (``signoff sim signoff/drytick.toml ring --corner typ``); tempco: -0.30% and -0.18% at -10
       and 80 C, code 30 (tempco -0.16% and +0.02% at code 29, CI). model (block simulations against
       forced-code transistor runs at codes 4, 25, 59 and -10, 27, 80 C, extracted core): -0.51 ..
       +0.56%, -0.12 .. +0.97%, -1.23 .. +0.17% at typ, slow, fast (CI); the planted fault
       trim_fixed_leg_34 gives +2.0 to +9.7% (CI's fault check).
   * - R3
     - Start-ups fight the power-down clamps: ungated kick in power-down, or no kick on release.
     - high
     - Series switch off in PD, sense held at "not started" in PD, residual <= 2 nA.
     - bias_start from PD release and a 1 us ramp at three corners on the extracted
       generators: each start-up state ends at its "started" rail (kn 0.16 mV below vdd, s
       0.70 mV above ground at fast, at most), read as nets since an extracted netlist renumbers
       devices (the device-current residuals were 0.17 nA and 0.064 nA on the schematic); the
       planted fault ptat_kick_gate (the kick switch's gate on vdd, drawn and extracted) is caught
       at slow (50.3 us against 15).
   * - R4
     - Reset while CLK is stopped; random flop states hidden by two-state simulation; the
       counter wraps.
     - high
     - Asynchronous reset released through synchronisers, PD resets the search only, saturating
       counter.
     - logic (Icarus reset test, CLK held at 0): 0 unknown bits; ``make sim-randinit`` (last run
       in the previous cut). logic's cases against the model's search rule, the clock stopped in
       PD: search_x0.70, search_x0.85, search_x1.00, search_x1.20, search_x1.50, search_end_63,
       search_end_0, count_64_kept, count_saturates, win_high_at_arming, en_rise_inside_win,
       win_stuck_high, pd_inside_window, pd_window_last_cycle, pd_at_decision, en_toggle_in_pd,
       en_high_through_pd, rst_inside_search. All 18 pass with 0 failures
       (``signoff sim signoff/drytick.toml logic``, the clock from the model's table at typ).
       With the planted fault logic_count_ge, 28 checks in 10 cases fail (``bash tb/logic.sh``
       in a patched copy).
   * - R5
     - A missed window costs 215 us, more than the cold-start margin.
     - high
     - Armed-time budget <= 100 us, first WIN at 120 us, a pulse high at arming skipped.
     - startup: armed at 68.4, 71.3, 65.9 us (typ, slow, fast), slack 48.7 us at least, six
       windows used, the clock at the first WIN within 0.003% of the same trial's settled clock
       (CI).
   * - R6
     - The trim-range rule had no margin and nothing showed the code.
     - medium
     - Codes 4..59 at every corner and at 3 sigma.
     - startup and trim_mc print the code (CI, README); a search ending at code 0 or 63 gives no
       figure. ``make yield`` on d837bcc (1,000 draws a corner, doc/yield.md): no miss, 3-sigma
       ends -1.82/+2.02%, -1.50/+1.95%, -2.06/+1.93% at typ, slow, fast; codes 19-40, 34-57 and
       7-24, within 4..59 since the ring's sensor no longer follows the code (D1).
   * - R7
     - bias_start timed from the start of a 50 us ramp cannot meet 15 us.
     - medium
     - PD release and a 1 us ramp timed; the 50 us ramp printed apart.
     - bias_start: 31.1 us and 36.2 us from the start of the 50 us ramp at typ (printed, not
       judged).
   * - R8
     - No CI time budget.
     - medium
     - Only startup runs real windows; forced searches; short benches for faults.
     - ``python3 -m drytick.benchtime`` after every CI run (wall and CPU time of every run
       folder): 56.3 minutes and 262.1 core-minutes (CI of c3122bd, 8 cores), the start-up deck
       123.1 of ngspice's 271.2; 73.3 minutes and 336.0 core-minutes on the same decks (CI of
       4aec37f, 8 cores); ci_time pending for the 200 core-minutes and the 30-minute aim.
   * - S1
     - EN held high through PD restarts a search.
     - medium
     - Only RST_N resets the EN and WIN synchronisers and their edge flops.
     - Rule in rtl/dt_cal.sv. logic's cases en_high_through_pd (PD pulsed in a gap and inside a
       window, BUSY never rises, CODE held), pd_inside_window and win_stuck_high (no search after
       the release): pass (``signoff sim signoff/drytick.toml logic``).
   * - S2
     - No whole-macro run with the extracted core.
     - high
     - startup on the extracted dt_bias.
     - startup (and every other bench of signoff/drytick.toml) simulates the extracted bias
       core, drawn and extracted in the same CI run (``make signoff`` depends on ``make
       layout-extract``): cal_freq +0.81% (code 30), -0.08% (code 49), +0.39% (code 10),
       cold_start 1,404.6 us, 1,407.3 us, 1,406.5 us (CI).
   * - L1
     - At ff, 1.32 V, 80 C the NMOS summing diode sits at 0.3 UT and idrv spans 1.31x instead
       of 2.66x.
     - high
     - PMOS unit array, cascoded NMOS copies, a cascode for each leg biased from the summing
       branch, PMOS steering.
     - trim at codes 0, 32, 63, at vdd, vdd_min and vdd_max, goal +-1%: -0.99% to +0.86% over
       the three corners (``signoff sim signoff/drytick.toml trim --corner typ,slow,fast``);
       -1.97%, +1.20% and +1.53% at the crossings ss_bcs_cold, ff_hot_low and ff_wcs_hot
       (doc/crossings.md; pending, crossing_trim, two attempts in doc/failures.md).
   * - L2
     - The subtracted PTAT share compensated L1, not the ring.
     - high
     - Share re-sized from the no-share residual at codes 10, 30, 50, built from dt_ptat's unit.
     - Share re-sized by the no-share residual at codes 10, 30, 50 (forced-code runs by hand,
       doc/failures.md): I_ptat/2 added; tempco -0.16% and +0.02% (CI). The bench tempco_codes
       prints codes 10, 30, 50 at five temperatures outside CI (``make tempco-codes``,
       doc/tempco_codes.md): spans 3.21%, 0.19%, 2.16% then; 0.63%, 0.21%, 0.60% on e34440d
       with the ring's load line (review D1). Pending: in CI's tempco.
   * - L3
     - Power-down current counted at vdd only; pd-gated NMOS tunnel from the pd pin.
     - high
     - Every pin counted; pd gates on NMOS of minimum area; l=0.13u where an off NMOS must leak
       least.
     - power.pd_na from vdd, pd and the code pins: 16.9 nA at fast (CI).
   * - L4
     - Figures taken from a search saturated at code 0; wake held one code.
     - medium
     - A search ending at code 0 or 63 exits non-zero with the reason; wake at codes 4 and 59.
     - supply searches end at codes 29, 49, 10 (CI); wake.t_settle_us at both codes (R1 above).
   * - L5
     - Mismatch seen at typ only; unit sigma 5.8%.
     - medium
     - Unit sigma <= 3%, the 31 -> 32 step printed, ``make mc`` at slow and fast.
     - trim_mc prints step_31_32_lsb: 0.52 to 0.96 LSB over its ten samples at typ (CI); the
       model, with the ring's period against current from its block runs, expects 0.77, 0.81
       and 0.73 at typ, slow and fast, since f grows slower than the drive current.
       ``make mc`` on e34440d (doc/mc.md): -0.25 .. +0.76% at slow, -0.86 .. +0.66% at fast.
       Unit sigma 2.85% (``make unit-sigma``). ``make mc-drift`` on e34440d (doc/mc_drift.md):
       each sample's held-code drift -0.75 to +0.33% at -10, 10, 50 and 80 C, outside CI.
       Pending: the drifts in CI's trim_mc.
   * - L6
     - No wire loads in the schematics.
     - medium
     - Estimated wire capacitance on every inter-block net and long inner net.
     - The levels dt_bias and dt_analog and the cells carry them, each commented as an estimate.
   * - L7
     - A whole CI run took 79 minutes and 320 core-minutes on 8 cores.
     - medium
     - ``set xtrtol=7``; forced searches in one paused transient; shorter windows; fewer trim
       devices. Looser tolerances stop gear at dt_ptat's node da (reltol 3e-4: "timestep too
       small" at 35-172 us), so they are not used.
     - 52.7 minutes and 236.1 core-minutes (CI of 0cabca5, 8 cores; 52.9 and 218.2 for 42d772a,
       47.8 and 199.4 for 7636e73), the start-up deck 122.8 of ngspice's 245.0; the host's speed
       varied by up to 1.6x over the day (a reference deck, the ring and buffer for 13.3 us, took
       8.3 s before the runs and 13.4 s after the last); the drawn core's units merged in the
       project's extraction (4x faster transients); forced searches measure one period a trial;
       the start-up, wake and power decks at reltol 2e-4 (1.24x fewer time points), the
       forced-code and model decks at 1e-4, where a 1 us ramp stops at 2e-4; 3e-4, trtol 15 and
       30 and trapezoidal integration stop the start-up deck or wake (doc/failures.md). ci_time
       pending with these figures. A last run on ad59fdb (comments only): 45.6 minutes and
       205.5 core-minutes, the start-up deck 105.6.
   * - L8
     - Long summaries, history and figures in comments; one ring stage written five times.
     - low
     - A ring stage subcircuit; short comments; history in doc/failures.md; this table.
     - Read through the cells and benches.
   * - M1
     - No NMOS fix saturates the summing diode at fast.
     - high
     - PMOS summing diode and units.
     - trim: the diode at 3.7 to 15.1 UT over corners and crossings, gain as L1.
   * - M2
     - Larger units break wake without the wake boost.
     - high
     - The boost comes with the larger units.
     - Wake boost built (a ~3 us one-shot in dt_trim pulling 0.2 to 1.1 uA through the
       reference and summing branches); wake at codes 4 and 59 at three corners on the extracted
       core (R1). Units 1.96x larger (w=1.4u l=5.6u) with wake at most 11.18 us and core_start
       at most 11.69 us (CI); wake's power-down operating point needs 500 DC iterations with
       them (doc/failures.md).
   * - M3
     - One interleaved core layout and listed leaf cells exclude each other.
     - high
     - Three drawn leaves, each with its own matching.
     - signoff/dt_bias.toml: drc clean, lvs match and pex on dt_ptat, dt_vthref and dt_trim; the
       planted layout fault trim_gate_strap (one unit without its gate strap) fails lvs. Area
       83,397 um^2 against 0.05 mm^2 (pending).
   * - M4
     - CI within 30 minutes is out of reach with the locked rows.
     - high
     - At most 60 minutes on 8 cores and 200 core-minutes, each bench's times recorded.
     - 56.3 minutes and 262.1 core-minutes (CI of c3122bd, 8 cores), the start-up deck 123.1 of
       ngspice's 271.2. The forced-code decks run at reltol 2e-4 with abstol 1e-13 (0.70 to 0.85x
       their analysis time at 1e-4); looser tolerances stop at dt_ptat's node nr, in the rppd
       model (doc/failures.md). Starting the forced-code runs from the operating point would
       save about half of tempco's time, but the runs then stopped after a code step, and the
       start-up deck stopped at xtrtol 14 and with trapezoidal integration (hand runs, not kept).
       CI of 4aec37f, on the same decks: 73.3 minutes and 336.0 core-minutes, over the 60 minutes
       too. The 200 core-minutes and the 30-minute aim are missed, ci_time pending with these
       figures.
   * - M5
     - The planted model fault was too small to be caught.
     - medium
     - The model uses the designed gain; the fault is the fixed leg drawn with 34 units.
     - The fault trim_fixed_leg_34 (schematic and layout) is caught by model_agreement: +2.0 to
       +9.7% against ±2% (CI).
   * - P1
     - Uncascoded NMOS copies follow VDD by 10-19%.
     - high
     - Both NMOS pairs cascoded; the idrv diode near W/L 1/16.
     - trim at vdd_min and vdd_max at every corner.
   * - P2
     - One shared cascode misses the diode's V_SD at the code ends.
     - high
     - A cascode for each leg, scaled with its units, biased from the summing branch.
     - trim prints each leg's V_SD against the diode's (dv_*_mv): 2.1 mV at most, corners and
       crossings.
   * - P3
     - An NMOS copy of vbn_ptat into the summing node follows the supply.
     - medium
     - The share taken at the drain of the NMOS diode that carries I_vth.
     - trim and supply at every corner.
   * - P4
     - Mismatch of 1:1 NMOS pairs drifts with temperature.
     - high
     - Each device of both pairs 100 um^2; PMOS steering switches.
     - ``make mc-drift`` on e34440d (doc/mc_drift.md): the held-code drift of each of trim_mc's
       ten samples at -10, 10, 50 and 80 C lies within -0.75 to +0.33%, outside CI (pending in
       CI, mismatch_drift).
   * - W1
     - Wake and the core's start-up miss 15 us at ff, wcs passives, 1.32 V, 80 C (18.28 and
       17.49 us on the extracted core).
     - high
     - A wake boost bounded by I_in was built and not kept: the boost does not set the time
       there, the threshold loop's slow tail at the least I_vth does (doc/failures.md). The loop's
       closing diode now runs at the full I_vth, xm3 is shorter and the compensation 2.8 pF in
       place of 4.1 pF, so the loop's unity gain at that crossing doubles (26 to 50 kHz).
     - crossings/drytick_crossings.toml simulates the extracted core and holds wake and
       core_start to 15 us at ff_wcs_hot and ff_hot_low as rows; ``make crossings`` records all
       seven crossings in doc/crossings.md. On 64de7c4 (schematic ring) wake took 16.88 us at
       ff_wcs_hot, code 4, where the ring follows idrv's own tail in the drawn trim; a preset of
       the ring's load line, the third attempt, passed only by moving where the periods fall and
       was not kept. On c3122bd, every leaf drawn, core_start is within 14.26 us and wake within
       13.92 us at every crossing (12.24 us at ff_wcs_hot, code 4); the tail itself is unchanged,
       so the margin there depends on where the periods fall. Sign-off corners: see README.
   * - D1
     - The held-code drift depends on the code (spans 3.21%, 0.19%, 2.16% at codes 10, 30, 50),
       because the trip sensor's load follows idrv.
     - high
     - Each stage's sensor is loaded by I_ref = I_vth + I_ptat/2 from the ring's own load line
       (dt_ring_load, one copy on vbp_vth and a pair on vbp_ptat), so V_trip no longer depends on
       the code.
     - tempco at every corner, search at 27 C, code held at -10, 10, 50 and 80 C; the project's
       row clk_drift_corners (within 1%) at slow and fast. With the ring drawn and extracted, whose
       sense-node wiring needed the trip sensor at 1.4 times the reference's width: -0.31 to
       +0.03% (typ, code 29), -0.31 to -0.04% (slow, code 45), -0.54 to -0.04% (fast, code 15)
       in the CI of c3122bd (the schematic ring gave -0.20 to -0.04, -0.35 to -0.06 and -0.37 to
       +0.12% in the CI of ebe21e7).
       tempco_codes at typ on e34440d: spans 0.63, 0.21 and 0.60% at codes 10, 30, 50
       (doc/tempco_codes.md, was 3.21, 0.19, 2.16%).
   * - J1
     - The jitter estimate took N times the line's noise at one frequency and left the trip
       sensor out.
     - medium
     - Swept .noise from 1 kHz; the drive line integrated once over the period with the kernel
       sin^2(pi f P)/(pi f)^2, each stage's own source over its slot, the sensor's input noise on
       V_trip over its aperture.
     - tests/test_jitter.py (white noise, a one-pole line, garbled spectra); jitter (stretch,
       0.2%): 0.202, 0.181 and 0.237% at typ, slow, fast in the CI of c3122bd, missed at typ
       and fast (pending).
   * - T1
     - Two goals (trim gain, code step) were never judged, since signoff runs only the benches
       that feed a row.
     - medium
     - Both are the project's own rows in signoff/drytick.toml: trim_gain (within 1%) and
       code_step (15 us).
     - Both run in CI at every corner. In the CI of c3122bd: trim gain -0.99 to +0.87%, code
       step 2.50, 5.11 and 2.64 us at most at typ, slow, fast.
   * - E1
     - Energy per wake-up assumed a calibration at one wake-up in ten.
     - low
     - A stated read sequence: one power-up with calibration and nine wake-ups with the code held
       in 100 ms, each event's energy and the sequence's.
     - ``make yield`` on d837bcc (doc/yield.md): a sequence of 20.62, 18.49 and 25.28 nJ at typ,
       slow and fast, 4.33 nJ for the power-up at typ and 1.80 nJ for each wake-up.
       tests/test_yieldrun.py checks the sequence's arithmetic.
   * - F1
     - Forced codes were measured over the first whole period after a code step, while a step
       takes up to 4.4 us to settle within 0.5%.
     - low
     - Two whole periods are left out after a code step.
     - stepbias (``signoff sim signoff/drytick.toml stepbias --corner typ,slow,fast``, outside
       CI): the first period read up to 0.098%, 0.063% and 0.274% off, the second 0.009%,
       0.002% and 0.055%, against the clock five periods after the step.
   * - S1 (release)
     - dt_cal.sv opened with a summary, several files had ruled comments, the README's CI paragraph
       was a history.
     - low
     - The summary's two non-obvious rules moved to the lines they govern, rulers became labels,
       one CI figure with its run. The locked limits files keep their rulers (not the project's
       to edit).
     - Read, not tested.
   * - C1
     - Counting one ramp against CLK passes every clock error into the result.
     - high
     - Partly built: dt_temp counts blocks of ramps for the ratio of A and B, waits with START
       while dt_cal is busy, and a search starting inside a conversion aborts it. dt_tsense is
       not built.
     - temp_logic cases start_during_search, search_aborts and search_aborts_block_a (row
       temp_logic_bench, CI of c3122bd); tconv_error and tconv_supply wait for dt_tsense
       (pending, tsense).
   * - C2
     - Leakage and a fixed comparator delay do not trim out.
     - high
     - Open: the temperature converter is not built.
     - None yet (signoff/pending, tsense).
   * - C3
     - The sensor's output handshake halves or misses edges.
     - high
     - Partly built: dt_temp takes one rising tosc a ramp through a two-flop synchroniser and
       counts both CLK edges; dt_tsense's pulse is not built.
     - temp_logic cases conversion and tosc_at_clk_edge (CI of c3122bd); tsense_start waits
       for dt_tsense (pending, tsense).
   * - C4
     - The CI budget had no named cut for the converter's benches.
     - high
     - Open: the temperature converter is not built.
     - None yet (signoff/pending, tsense).
   * - C5
     - The energy row left out the clock.
     - medium
     - Open: the temperature converter is not built.
     - None yet (signoff/pending, tsense).
   * - C6
     - The ramp restarts on the old current before sel changes.
     - high
     - Partly built: dt_temp lets one dummy ramp pass after each change of sel.
     - temp_logic's behavioural sensor gives the dummy ramp a length of its own; the planted
       fault temp_no_dummy (the dummy left out) fails temp_logic_bench (CI of c3122bd).
   * - C7
     - Interleaved counting does not keep one count of quantization.
     - high
     - Partly built: dt_temp counts each block of M = 64 ramps edge to edge.
     - temp_logic case quantization_sweep: 24 pairs of ramp lengths, the ratio within 0.75 of
       its (1/N_A + 1/N_B) bound (CI of c3122bd).
   * - C8
     - The B reference lies below the comparator's input range.
     - high
     - Open: the temperature converter is not built.
     - None yet (signoff/pending, tsense).
   * - C9
     - The PTAT generator's supply slope does not cancel in the ratio.
     - medium-high
     - Open: the temperature converter is not built.
     - None yet (signoff/pending, tsense).
   * - C10
     - The resolution row read N_A only.
     - medium
     - Open: the temperature converter is not built.
     - None yet (signoff/pending, tsense).
