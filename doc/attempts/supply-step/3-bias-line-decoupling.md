# Supply step, attempt 3: a stiffer local bias line

The change, aimed at the path that attempt 2 found: xmcp, the capacitor from vbp to vdda, from 8u x 8u to
24u x 8u (about 0.8 pF), xmcg on vcg from 6u x 8u to 12u x 8u (about 0.4 pF), and the column cascode xmnc
from 16u x 1u to 4u x 1u, which cuts the overlap from vbp into vcg by four.

Result with the extracted OTA, nuller and bias at tt (signoff sim of the supply bench), against the same
column before the change:

| Case | before | after |
|---|---|---|
| vdda, integrate | -0.63 mV | -1.16 mV |
| vdda, hold | -2.81 mV | -1.99 mV |
| vddd, integrate | +0.20 mV | -0.46 mV |
| vddd, hold | -0.01 mV | -0.00 mV |
| worst at tt, vdda 3.0 V | 2.89 mV | 2.05 mV |

The held sample improved, but the change was not kept. In the whole run of the main configuration
(signoff run, extracted OTA, nuller and bias, with the rail's final start-up) the larger capacitors on vbp
and vcg slowed the column's start-up from 0.13, 0.21 and 0.11 us to 0.30, 0.38 and 0.24 us at tt, slow and
fast. At slow the bias was then still starting while the settling bench set its sink level, so the step
came out at 383 mV and settling took 41.5 ns, and the conversion and injection rows missed there too.

What remains is the tail current of the input pair moving with vdda, through vbp's lag and through M5's
own output conductance (M5 is not cascoded), onto the summing island through M1's gate-source
capacitance. A cascoded tail and a vbp line that follows vdda without slowing the start-up reach into the
drawn OTA and the column bias's start-up, so the rows stay listed in signoff/pending with the kept
design's figures as the best.
