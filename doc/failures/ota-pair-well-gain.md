# First-stage gain lost with the pair's well on its common source

The first circuit had the input pair's n-well at vdda, which put 3.5 V from gate to well on M1 at vdda = 3.6 V. With the well moved to the pair's common source (tail), the body effect is gone, |VT| of M1 and M2 falls from about 1.2 V to 0.67 V at tt, and the tail sits at 1.23 V instead of 1.8 V. M2's drain is held at VGS7 (0.8 V), so its drain-source voltage fell from 1.0 V to 0.42 V and its gm/gds from 245 to 92. The first stage lost 7 dB, and the loop bench read 63 dB of open-loop gain at an output of 0.3 V at tt and 54 dB at fast.

We added wide-swing cascodes M3c/M4c on the NMOS mirror, biased by the weak diode M21, so M4's output conductance no longer loads x. The open-loop gain at 0.3 V came back to about 68 dB at tt and 72 dB at slow. At fast and 0.3 V it is 56 dB, where M7 sits 74 mV above its saturation voltage; the convert bench there reads at most 0.16% of full scale, against 0.5%.
