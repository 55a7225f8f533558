# rect: a copy of W=4 read 1.9x when D became one W=400 device

Seen (tt, DC, scratch build/h-rect3/wdep.sp): after merging D's 100 units into one device (for simulation
time: 676 instances took minutes to expand), XC5 (pfet_01v8_lvt W=4 L=2) read 1.87x of 0.01 |x|.
Cause: the kit's continuous LVT pfet model steps below W of about 7 um (current per um at W=4 is 1.87x that
at W=400, at W=8 0.97x); above 8 um it follows 1 - a/W smoothly, a = 0.1 to 0.26 um.
Fix: every copy device is at least 6 um wide; XC5 (0.01 of D = 2/1) is four W=9.3 L=1 devices in series
with one gate (series devices of one gate add their L), top 9.3/1.
Cost: the series stack reads -6 % at 100 uA against +5 % at 1 uA (tt); XC5 is still the worst copy.
