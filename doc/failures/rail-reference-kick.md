# Rail reference kicked through the follower gate

After each shifter edge the rail came back to about 2.5 mV above its level and then crept down over tens of ns. The follower's gate-source capacitance (about 20 fF) pulled the reference node ref down with the dip of vsw. The two diodes under ref recovered part of that while vsw was low, so ref ended high once vsw came back, and relaxed with the diodes' time constant.

We put a 0.1 pF gate capacitor on ref and doubled the diodes' current to 10 uA. The residue 15 ns after the hold edge, when the ADC samples, is now about 0.5 mV on vsw at tt, which moves the held output by a few tens of uV through the 6 fF or so that couple vsw into sum.
