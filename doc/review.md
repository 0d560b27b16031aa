# Review table

The project's own table of review findings: for each, the bench, row or test that covers it and
its latest result. Findings R1-R8 are those of the design review of the architecture; S1 and S2
are the cases of the second review of the plan (read from the plan, not simulated by the
reviewers). Results name their run; "pending" says why.

| finding | covered by | latest result |
|---|---|---|
| R1 trim gate line, wake and cold start | bias_start (idrv's lines from PD release), wake from every line at its rail (.ic), startup | wake 7.66 us at typ from the rails (`signoff sim signoff/drytick.toml wake --corner typ`); slow and fast in CI's run. Lines float in PD (drain switches only); units switch at their drains. Pending: the wake boost one-shot, unit sigma <= 3% (4 um^2 units give ~5.8% by the kit's coefficient), and the code-step run 32 -> 16 -> 24 (not built) |
| R2 contention-limited fall, PTAT share | ring bench (ring.sp: T*I/(5*C_L*V_GS) - 1 at -10/27/80 C and the supply range), tempco | ring_ov_ratio 0.22 at 27 C (ring alone, first cut); the share measured on the whole macro turned out to need the opposite sign (see docs/failures.md): temp_drift -0.32/+3.80% at typ (`signoff sim signoff/drytick.toml tempco --corner typ`, before the last trim change; CI's run has the latest). Model agreement at codes 4, 25, 59: pending (model bench not built) |
| R3 start-ups against the PD clamps | bias_start: PD release and 1 us ramp at three corners, start-up residuals; power: pd_na at fast; planted fault ptat_kick_polarity | ptat_us 1.80/2.29, vth_us 5.56/6.37 us at typ; residual 0.019 nA (PTAT), 0.0007 nA (threshold) at typ (`signoff sim signoff/drytick.toml bias_start --corner typ`); the fault is caught at slow (57.6 us) |
| R4 reset with the clock stopped, unknown states | async reset released through synchronisers (rtl/dt_cal.sv); `make sim-randinit` (flops at seeded random values) | `make sim-randinit` at typ (trapezoidal integration, this session): flops started at state 1, held 31; calibrated to -0.57% at code 29, DONE at 1,405.5 us, 6 windows. Icarus reset test (tb/dt_cal_reset_tb.sv, bench logic): 0 unknown bits, code 32, done 0, busy 0 (`signoff sim signoff/drytick.toml logic`); with the search state's reset made synchronous (a copy, by hand) it gave 7 unknown bits. Logic bench: pending (not built) |
| R5 cold-start time line | startup prints armed_us, armed_slack_us, windows_used, f_win1_err_pct, code | the start-up deck's own corner runs come from CI's run of the last commit (not measured in this session); sim-randinit at typ: 6 windows, f at the first WIN within 0.001% of the same trial's clock 200 us later |
| R6 trim range and the code | startup, trim_mc and the forced searches print the code | typ 30, slow 40, fast 0 (forced searches, CI run): fast is out of the range (pending); trim_mc codes 25-37 over 8 samples; `make yield` histogram: pending |
| R7 bias_start's time base | bias_start times PD release and a 1 us ramp from its start; the 50 us ramp apart (ptat_ramp50_us, vth_ramp50_us) | typ: 31.1 us and 36.3 us for the 50 us ramp |
| R8 CI time | each bench's wall time (report.json gives the spec check's total only; the benches' times from their run folders) | spec check 2,400 s in the last complete CI run, the start-up deck hitting its then 40-minute limit; limit now 100 minutes; the 30-minute aim is not met (README) |
| S1 EN high through PD must not restart a search | rtl/dt_cal.sv: only RST_N resets the EN and WIN synchronisers and their edge flops | rule in the logic; the logic-bench case (PD pulsed with EN high leaves BUSY low and CODE held) is pending with the logic bench |
| S2 whole macro with the extracted core | startup deck with the extracted dt_bias | pending: the core is not drawn yet (extracted_startup in signoff/pending) |
