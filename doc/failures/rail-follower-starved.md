# Switch rail slow to refill after a shifter edge

The first regulated rail had a folded flipped follower with 5 uA into the fold, a pass device eight times its diode, and 1.7 pF of gate decoupling. Each shifter edge drew about 80 fC from vsw. The rail dropped 40 to 50 mV, overshot and rang with a period near 40 ns, because the fold node and the pass gate each carried only 0.55 uA and their poles sat near the loop's crossover. With four times the fold current and a pass of three fingers, the ringing was gone, but the refill took about 10 ns, because a 70 mV dip only halves the follower current and the pass then gains some 8 uA.

We raised the fold current to 15 uA, made the pass four fingers of its diode and cut the decoupling to 1 pF. A dip now recovers with a time constant near 2 ns and is within 1 mV about 8 ns after the edge at tt, slow and fast (shifter bench).
