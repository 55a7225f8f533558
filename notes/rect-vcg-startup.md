# rect: no output at ff after power-up (VCG latched high)

Seen (chip bench at ff 1.98 V 85 C, second-revision rect): OUT stayed at 25 nA for every IF level, calibration
ended with all codes 0; the DC benches of the same netlist were fine.
Cause: VCG (the common gates of the copies) is pulled up only by DC (a diode from G1) and down only by the XR
mirror, whose copy XR passes through a common gate on VCG itself. While VDD ramps, VCG rises with it through
the gate capacitance, every common gate and XR stay off, and nothing pulls VCG down: a second stable state.
Fix: a 0.3 pF MIM from VCG to VSS holds VCG low while VDD comes up; DC then charges it from below into the live
state (VCG 1.24 V at 10 us, ff). 1 pF works too but slows VCG after a large step. benches/startup.sp checks the
start from power-up.
