# bias: IE moved -7.2 % / +5.6 % over corners

Seen: design review R13, E_c at code 16 293 / 318 / 335 nA (slow / tt / fast); in the bias bench the
first cut's IE read +1.5 % at tt against IREF/16.
Cause: no mirror drain in the IE path matched its reference: the IREF units were diodes (V_DS = V_GS)
against NMOS copies at the PMOS diode's level, and the PMOS unit diode (V_SD near 1 V at slow) against
IE units held at VBPC + V_SG (0.4 V at slow).
Fix: every unit of the path cascoded, reference and copies alike (IREF units under MNRC on VBNC, the
PMOS units under MPUC on VBPC), so every unit sits at VBNC - V_GS or VDD - VBPC - V_SG. A first try with
one W 4 cascode over the PMOS diode and W 1 cascodes over the IE units left 0.226 against 0.275 V of
V_SD (the narrow-width threshold of W 1): the cascodes are now units of W 1 L 1 on both sides.
ie_err_pct -0.18 % (slow) to +0.24 % (fast), every corner and crossing (benches/bias.sp).
VBPC's diode is W 1 L 6 (was L 4): 0.13 V at slow (was 0.21 V), so PMOS cascodes leave their units
0.08 V more; MND stays saturated down to VBPC 0.1 V (sf: 0.107 V).
