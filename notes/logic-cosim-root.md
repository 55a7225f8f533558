# logic: a d_cosim with a wrong sim_args path simulates without an error

Seen: the cal_ctrl d_cosim deck with `sim_args=["$ROOT/build/cal_ctrl"]`, run by plain ngspice with
ROOT set in the environment, gave no d_cosim or ivlng error, but sel, done and every trim output
stayed at 0 (all the deck's measurements of them failed). ngspice does not expand the variable, ivlng
loads nothing, and the outputs sit at the dac_bridge low level.

Cause: the path is taken literally; a missing Icarus image is not reported.

Fix: the path must be absolute when the deck reaches ngspice; `$ROOT` serves only where signoff puts
the project root in its place. The scratch proof deck (build/h-logic/cosim.sp) uses the absolute path
and measures the rise of done (282.5 us for a reset released at 2.2 us); a deck that holds cal_ctrl
keeps that measurement out of may_fail, so a d_cosim that loaded nothing fails the run.
