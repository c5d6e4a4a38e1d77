# Model bench: column run at the settling deck's own supplies

The model bench builds its column run from benches/settle.sp behind signoff's header. The deck begins with
`.param vdd=3.3 vddd=1.2` for runs by hand, and in ngspice the last .param of a name wins, so the column
ran at 3.3 V and 1.2 V at every corner while the loop, transfer and slew runs had the corner's supplies.
At slow the bench's own column settled in 13.35 ns where the settling bench, at 3.0 V, gives 12.59 ns,
and the agreement read 4.8% instead of 0.8%. signoff's own deck runs were right, because signoff repeats
the corner's parameters after the deck.

The bench now removes that line from its copy of the deck and fails if the line is no longer there, and a
unit test checks that its column deck sets no supply of its own. The model bench then gives 0.8% at slow
and 0.8% at fast; tt is unchanged.
