# CI: the full sign-off did not finish within CI's two hours

**Seen.** `.ci/run` ran both configurations whole: 105 min on a clean clone of 51bff12 on 8 cores
(run D), and over 120 min in the CI run of the same submission, which was stopped there. scrpwl's spec
group took 96 min of it (the chip bench 15 to 31 min a run at five corners and ten samples; sine, sign
and loop 8 to 15 min a run), its faults 9 min.

**Cause.** The spec rows at every corner, crossing and sample are about 700 CPU-minutes. A run with
`--only` that leaves the spec group out but keeps the faults is no shorter: signoff then runs the
faults' clean rows as the whole spec on a clean copy (`--only =spec` with no item list, two cores).

**Fix.** `make test` (CI) runs scrpwl_core whole (DRC, LVS, extraction, its fault, the drawn cell's
sign row), scrpwl with `--only lock,models,rebuilt,goals`, and make sim's chip bench at tt, printed.
Every row and fault of both is `make signoff`, whose record (benches/results.py) is committed in
signoff/results/. What CI leaves out is the pending row ci_scope.
