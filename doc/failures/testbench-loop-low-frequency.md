# Loop bench at low frequency

The first loop bench held the output level with a 1 MH inductor across Cf, which resonated near 340 Hz inside a sweep from 1 Hz. With the revised OTA the loop gain at fast and 0.3 V dipped below 1 there, and the crossover search took that dip for the crossover (0.0 MHz, 154 deg).

The inductor is now 1e15 H, which puts the resonance near 0.01 Hz. At fast, switch leakage at 100 C also puts a pole on the summing node near 1 Hz, where the loop gain had 53 deg of phase, so the sweep starts at 1 kHz. The crossover search starts at 1 MHz, refuses any crossover below it and fails if the loop gain is not above 1 there.
