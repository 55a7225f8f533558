# logic: false failures from $isunknown on an indexed part-select (Icarus 13)

Seen: with the sar_decision test bug applied, the logic bench reported cells 2 to 5 as failed with
codes equal to their expected codes (for example "code 11010, expected 26..26") once cell 1's code held
an x.

Cause: in Icarus 13, `$isunknown(trim[5*k +: 5])` with a loop variable k returned 1 whenever any bit of
the whole `trim` was unknown, not only the five selected bits.

Fix: rtl/tb_cal_ctrl.sv copies the part-select into a 5-bit variable (`code_k`) and tests that. The
clean design then gives failures = 0 and the test bug fails only the cells it really spoils.
