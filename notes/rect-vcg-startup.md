# rect: no output at ff after power-up (VCG latched high)

Seen (chip bench at ff 1.98 V 85 C, second-revision rect): OUT stayed at 25 nA for every IF level, calibration
ended with all codes 0; the DC benches of the same netlist were fine.
Cause: VCG (the common gates of the copies) is pulled up only by DC (a diode from G1) and down only by the XR
mirror, whose copy XR passes through a common gate on VCG itself. While VDD ramps, VCG rises with it through
the gate capacitance, every common gate and XR stay off, and nothing pulls VCG down: a second stable state.
Fix: a 0.3 pF MIM from VCG to VSS holds VCG low while VDD comes up; DC then charges it from below into the live
state (VCG 1.24 V at 10 us, ff). 1 pF works too but slows VCG after a large step. benches/startup.sp checks the
start from power-up.
Seen again (startup bench, slow and sf): XC1 0.08 nA at 100 us with 316 nA in, VCG 0.93 V; the chip bench at
slow and sf calibrated to codes 0 (law error 13.8 and 10.5 dB).
Cause: the 0.3 pF holds VCG against the common gates' gate-to-well capacitance (about 1.7 pF to VDD), so VCG still
rose to 0.6 VDD; at -40 C the standard-V_T common gates need more than VDD - 0.93 V, XR stays off and DC sits at
V_SG 0.19 V. The dead state is stable at any ramp rate: nothing depends on the 0.3 pF once VDD is up.
Fix: a start-up that senses the dead state. MSS (LVT 7/4 on G1, no common gate) carries a small copy of D in
either state; MSN (2x XR's mirror) sinks it while XR is live and holds SU at a few mV; when XR is dead SU
rises and MSU (nfet 0.42/2) pulls VCG down until XR takes over. Off, MSU leaks 1 to 5 pA at ff/fs (DC carries
10 nA at 100 nA), so the copies do not move. Startup bench: live at every corner, t_start 3.2 (tt) to 8.9 us
(slow).
Two hazards met on the way: MSN at 4/0.5 carried only 0.27 of XR and left a third state (MSU on, D 5 uA at no
input); MSS at 7/1 read D/2.4 at fs idle (no drain match: D at 4.5 mV V_SD, MSS saturated) and held MSU half
on (fs idle output 1.73 uA). 7/4 reads about D/16 there. With no input at all the kick takes 40 us (slow) to
100 us (sf): MSS then carries 0.1 nA; any input speeds it up.
