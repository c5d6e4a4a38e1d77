# Systematic offset from the pair's drain voltages

With the cascoded mirror, M1's drain sits at VGS3 and M2's drain at x, which equals VGS7. With M3/M4 at 64u/2u, VGS3 was 22 to 32 mV above VGS7, and the pair's output conductance turned the difference into 0.27 mV of input offset at tt and 0.92 mV at fast.

M3 and M4 are now 80u/2u. VGS3 then equals VGS7 within 20 mV over the three corners and eleven crossings, and the systematic offset from the offset bench is 0.09 mV at tt, 0.10 mV at slow and 0.23 mV at fast, against the own row of 0.5 mV.
