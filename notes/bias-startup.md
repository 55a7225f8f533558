# bias: no start-up from a reference source that stops at VDD

Seen: the whole circuit from a supply ramp with IREF from a source whose current falls to zero within
0.2 V of VDD (benches/powerup.sp): at slow, sf, and tt and ff 1.98 V at -40 C, VBNC rested at 0.31 to
0.40 V and the output at 1 uA in was 6.2 to 6.6 uA under its DC solution, for 0.1 us and 200 us ramps;
at ss 1.8 V 27 C the block started by leakage 48 us after the ramp. Every other bench feeds IREF from an
ideal source, which drives the dead IREF node far above VDD (37.7 V at slow) and forces the cascodes on;
the DC benches start from the DC solution, which finds the live state.
Cause: VBNC, the cascode gate of the IREF diode (MNRC) and of the VBP branch (MNAC), comes from MPC, a
copy of VBP, whose current passes MNAC. With VBNC low, MNAC and MNRC are off, MPA carries nothing and
MPC gives nothing: a second stable state. In weak inversion the loop's gain is under one (MNAC at L 1
against the VBNC diode MNC at L 4), so only leakage leaves it: microseconds hot, never at -40 C.
Fix: a start-up that senses the dead state. MSN (W 1 L 4, gate IREF) pulls SU low while IREF sits near
VDD; MSP (a copy of MPA) holds SU within 10 mV of VDD once the block is live (1.25 uA against MSN's 140
to 210 nA); MSI (pfet W 1 L 2, gate SU) feeds VBNC from VDD while SU is low. MSI carries under 1 fA
once live, so the DC solution, IE (-0.18 to +0.24 %) and the quiescent current (+0.15 to 0.21 uA, MSN)
are as before.
Powerup bench after the fix (signoff sim, schematics): every error at most 10 nA (row: 0.375 uA) on
the rows' cases (tt, slow, fast, sf, fs; tt and ff at -40 C; ss 1.8 V 27 C; ff 1.62 V 85 C; ss 1.98 V
85 C), and at most 34 nA (sf 1.98 V -40 C, after 10 us off) on every process corner crossed with 1.62
and 1.98 V and -40 and 85 C (20 runs, outside CI). The fault no_startup (MSI's gate on VDD) is the
bench's guard.
With cal_ctrl co-simulated at slow (the chip bench with that IREF source and reset released 5 us after
a 10 us ramp; signoff sim, a scratch copy of the deck) calibration ended at 293 us with codes 14 12 9 7
6 and the law after trim read 0.94 dB (the sign-off run of b495ee7 at slow: 14 12 10 7 6, 0.96 dB).
