# Supply step, attempt 2: the same column with an ideal rail

To find the path, vsw was forced by an ideal source at 2.4204 V in a scratch copy (a diagnosis, not a
design). Schematics at tt:

| vdda, integrate | vdda, hold | vddd, integrate | vddd, hold |
|---|---|---|---|
| -0.52 mV | -3.39 mV | +0.69 mV | +0.36 mV |

The figures stay within 0.02 mV of attempt 1. The path is the amplifier and its bias, not the rail.

Reading the waveforms of a hand rerun of the extracted supply bench at tt (vdda step 2.8 ns into hold,
compared with the conversion before it at the same time in its cycle) shows where the charge comes from:
vbp follows the 50 mV step by only 47.3 mV after 2 ns and 46.9 mV after 15 ns, so M5's VSG rises by about
3 mV and the tail current by about 2%. The pair's common source (tail) then sits 2.6 mV higher for the
rest of hold, and M1's gate-source capacitance (about 130 fF) puts 0.33 fC onto the summing island, which
the loop moves onto Cf: -3.3 mV at the output. The slow part of vbp's error comes from vcg, which rises
by 1 to 3 mV through xmnc's gate-drain overlap and through xmpg's current, and drags the ibias node and
its 0.9 pF wire with it.
