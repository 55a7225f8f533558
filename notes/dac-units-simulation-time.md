# trimdac: 216 devices a DAC made the chip bench too slow

**Seen.** The chip bench (whole circuit, 1.05 ms of transient with the co-simulated calibration) had
not finished after 15 minutes at tt. `rusage` on a 30 us and a 120 us cut of the same deck
(build/me/chip_ru.sp, chip_T120.sp): 80 s of sub-circuit and parameter expansion (about 40 ms for each
of about 2100 kit-device instances) and 20 ms a time point, with 36 time points a microsecond.

**Cause.** Each trim DAC had 175 one-LSB units (reference 80, fixed part 64, bits 31) plus switches:
1080 of the chip's 2100 instances. A sky130 device is a parameterised sub-circuit, so every instance
costs expansion time and load time at every step, whether its current moves or not. Also, the bench
clock ran for the whole 1.05 ms (four break points a microsecond).

**Fix.** Units of 4 LSB (15.8 nA, pfet_01v8 W=1 L=4): reference 20, fixed part 16, bits 4, 2, 1; bit 1
as two units in series with a common gate and bit 0 as five in series (four gave 1.26 LSB: in weak
inversion a stack of n carries more than 1/n). 91 devices a DAC. Steps 0.66 to 1.25 LSB, monotonic,
E_c(16) = 316.3 nA (+0.1 %) at tt; 0.76-1.23 LSB at slow and 0.66-1.26 LSB at fast (build/me/tbdac*.sp,
the round-1 code sweep with the cell's EIN as load). Two things tried and dropped: one wide device for
the reference and the fixed part (a W=80 device sits in another model bin: 4.7x the current of 80 W=1
units in weak inversion), and nf>1 (the kit's binned model stops with "Vsat is not positive"). The bench
clock now runs 300 cycles (PULSE with a pulse count) and stops; the pre-trim ramps are 25 us.
