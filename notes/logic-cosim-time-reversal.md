# logic: the chip bench stopped at the first clock edge at slow (d_cosim time reversal)

Seen: chip bench at slow, extracted core, live rect: "Error: time reversal (0.000170506402->
0.0001705058668) in Icarus Shim VPI!" at 170.5 us, the first rising edge of CLK; no figures.
Cause: ngspice rejected a time step after the adc_bridge had passed the edge to Icarus and stepped back
0.54 ns. The Icarus shim allows a step back of one tick of the simulation's precision, which was 1 ps
(`timescale 1ns / 1ps).
Fix: `timescale 1ns / 1ns in cal_ctrl.sv, cal_ctrl_top.sv and the logic bench (integer delays only, so
the bench is unchanged: 0 failures). The run then passes the edge with a warning ("XSPICE time is behind
vtime") and goes on.
