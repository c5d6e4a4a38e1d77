# vdda rejection, attempt 3: a stiffer local bias line

The change of supply-step attempt 3 (xmcp about 0.8 pF from vbp to vdda, xmcg about 0.4 pF, xmnc 4u x 1u).
With the extracted OTA, nuller and bias: 38.26 dB at tt and 37.87 dB at tt with vdda 3.0 V, 0.3 dB worse
than before at 1 MHz, while the held-sample figure of the supply bench improved by 0.8 mV. The same circuit
on schematics reads 40.83 dB at its worst of tt, slow and fast.

The change was not kept, because it slowed the column's start-up and broke the slow corner's settling
bench (doc/attempts/supply-step/3-bias-line-decoupling.md). The remaining path is the input pair's tail
current through M5's output conductance and vbp's lag, as in the supply step, and needs a cascoded tail in
the drawn OTA. The rows stay listed in signoff/pending.
