# Review table

The project's own table of review findings: for each, the bench, row or test that covers it and
its latest result. Findings R1-R8 are those of the design review of the architecture; S1 and S2
are the cases of the second review of the plan (read from the plan, not simulated by the
reviewers). Results name their run; "pending" says why.

| finding | covered by | latest result |
|---|---|---|
RESULT_ROWS
