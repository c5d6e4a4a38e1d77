# make convert failed in a fresh clone

`make convert` built the sequencer and the node list of the stress measurement but not the drawn blocks,
and the main configuration simulates their extracted layouts. The review found that in a fresh clone it
stopped at once with "layout of bias: there is no file build/gds/bias.gds". CI never saw it, because
`make test` draws the blocks before the sign-off.

Every make target that simulates the main configuration or a configuration that includes it (convert,
model, plots, crossings, compare, offset300) now depends on rtl, stress and layout. `make convert` then
ran from a fresh clone.
