# rect: idle output 0.64 uA and copies 10 % high at -100 nA at ff/fs

Seen (headroom bench, fs): idle_out_ua 0.64, copy_err_na_100n 89 (XC1 1.106 of |x| at -100 nA); fast idle 0.67.
The class-AB idle current I_q was 23 to 26 nA at ff/fs against 6 to 8 nA at tt and ss (DC, each follower at no
input), and the follower that is off still carried 8 nA at -100 nA, which D adds to |x|.
Cause: the replica loop balances MG (7x the Q diode) against I_G (MGP 0.42/8 on VBP, about 50 nA) plus the
output of gain stage B. At ff/fs B's output adds about 125 nA (GN sits 0.2 V under GP, and B's LVT pfet at 2.3
uA sees the larger V_SD), so the replica settled at (50 + 125)/7. Also one 2.94 um MG against the 0.42 um diode
gave a ratio of 16 to 44 over corners (narrow-width V_T).
Fix: I_G 4x (MGP 0.42/2, about 210 nA) and MG as 28 units of the diode (ratio 32 at every corner). I_q (DC, no
input): tt 7.5, slow 9.2, sf 7.2, fast 10.6, fs 14 nA. Headroom: idle_out_ua fs 0.45, fast 0.32, tt 0.19, slow
0.23, sf 0.18; copy_err_na_100n fs 27, fast 38. I_G 8x with 56 units gave fs 0.42: B's share no longer rules.
Left: fs and fast idle above 0.25 uA. The rest is I_q itself and XLIN and XC5, whose common gates are not at
DC's density (sized for headroom at ss): at fs 100 nA they read 5.0x and 4.2x.
