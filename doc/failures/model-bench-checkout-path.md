# Model bench failed from a checkout path with a capital letter

The model bench wrote the checkout's absolute path into the d_cosim line of its column deck. ngspice
lowers the case of that path, so from /work/Seqcheck/prasettle Icarus looked for
/work/seqcheck/prasettle/build/rtl/sequencer.vvp and the column run stopped with "Unable to open".
Decks run by signoff were not affected, because signoff links the sequencer into each run folder.

The model bench now copies build/rtl/sequencer.vvp into its run folder and names it there by a relative
path, and it fails if column.inc no longer names the sequencer in the expected form. `make model` and
`make convert` both run from /work/Seqcheck/prasettle, and CI runs in a copy under a path with a
capital letter.
