# vdda rejection, attempt 2: the same column with an ideal rail

With vsw forced by an ideal source in a scratch copy (a diagnosis, not a design), tt with vdda 3.0 V on
schematics gives 39.69 dB, 0.25 dB better than attempt 1. The rest is the amplifier's own path with the
bias as currents; the old bias with quiet shifter rails had read 43 dB.

With the extracted OTA, nuller and bias the same column reads 38.54 dB at tt and 38.16 dB at tt with vdda
3.0 V (signoff sim of the rejection bench), so the drawn blocks' wiring costs about 1 dB more.
