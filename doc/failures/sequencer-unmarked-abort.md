# ADC kept samples of conversions that rst_n cut short

In the review's whole-column run, rst_n low for 3 cycles in a 60 fC integrate left the ADC a 0.905 V
sample from the middle of integrate, and nothing told the ADC that the conversion was incomplete.
Conversions made while the bias was still starting after a release of rst_n looked the same as good ones.

The sequencer now has a registered valid output, high for the idle cycle after a complete hold. Only a
conversion that runs from reset through its whole hold reaches idle, and rst_n during idle clears valid
before the edge that ends it. valid also stays low for every conversion that begins to integrate within
the wake count of 100 cycles (0.5 us at 200 MHz) after the synchronised release. The logic bench checks
valid at every clock edge, and the convert bench counts missing and extra valid pulses.
