# rect: copies 8 to 25 % high at ff/fs 100 nA with the common gates at DC's nominal density

Seen (scratch DC, second revision): with every common gate sized to DC's current density (XC1's 80/1 as one
device, DC 8/1), XC1/D read 8 % high at ff 100 nA against XC3 (an 8/1 common gate); with every common gate
made of 8/1 units all copies read alike but still 25 % (ff) to 60 % (fs) high at 100 nA, and at fs with no
input the copies carried 3x D.
Cause: at ff/fs and 100 nA D sits at V_SD = 30 mV (fs 10 mV), where a copy moves 2.4 %/mV (fs 10 %/mV). The
common gates sit 0.2 to 0.5 V from their drains, DC (a diode) at its V_SG of 0.6 V, and a 80/1 device
against an 8/1 one differ in V_T by a few mV: each mV of V_SG difference between DC and a common gate is a
mV of V_SD between D and the copy.
Fix: common gates of 8/1 units (XC1 10 units, XC2 3 of 8.43, XC3 and XR one), and DC 1.3x wider than the unit
(10.4/1), which trims the rest at ff and fs together: XC1 at 100 nA 1.04 ff, 0.98 fs (1.0x: 1.25, 1.6).
Left: fs is the most sensitive (1.5x gives 0.6), so mismatch moves it a lot; idle output at ff/fs is still
above 0.25 uA (copies read 1.3 to 2x D at 10 mV of V_SD with no input).
