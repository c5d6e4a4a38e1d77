# Sequencer stuck in integrate on an unknown int_cycles

With one unknown bit of int_cycles at the edge that ends reset, the latched integrate length and the
counter went unknown in RTL simulation. The count never reached zero, so int_ph and adc_track stayed high
until the next rst_n. The extended logic bench saw no idle within 100 cycles on the old RTL.

The integrate length now comes from a case statement that lists all sixteen values, so only an unknown
value reaches its default branch, which gives the shortest integrate of 4 cycles. The counter stays known
and the conversion goes on. A simulation-only check reports the unknown value with $error. Synthesis
sees the same rule as before (values below 4 taken as 4).
