# Tests

`make test` runs every test here with pytest. Most tests run on their own inputs in
`cases/`, and a few read what `make` built in `build/` (GDS, extracted netlists).
`second/` holds the independent decks that one setup, the energies and the pulse widths of
the Liberty are compared with, and those of the constraint cases (the hold rule at 96.6 ps
edges, a carry setup in its worst side state and a rise transition at a 1 ps step). `faults/` holds the planted bugs, each a patch that says in its
first lines that it is a deliberate test bug. Those with a `[[fault]]` entry in
`signoff/ocdom.toml` are run by signoff, and the others are listed in `misses.md`.

## Datasheet pages and their fixture run

The committed pages in `doc/datasheets/` are written from the committed Liberty and the
spec figures of a signoff run. `fixtures/signoff_run/` is a copy of such a run (the name,
version and verdict from its `report.json`, and its `spec/table.md` and `spec/values.csv`),
and the page tests check that it gives the committed pages exactly. `.ci/run` checks the
pages against its own run as well.

A change that legitimately moves a figure on a page (a new Liberty, a bench figure, a new
row) therefore refreshes both from one build and one whole signoff run of the change:

    make views
    signoff run signoff/ocdom.toml
    cp build/signoff/ocdom/spec/table.md build/signoff/ocdom/spec/values.csv tests/fixtures/signoff_run/spec/
    make pages

It then writes `tests/fixtures/signoff_run/report.json` anew with the `version`, `name` and
`verdict` of that run's `build/signoff/ocdom/report.json` (the page names the run by them),
and commits the views, the fixture and the pages together. A page test that fails only
because the pages or the fixture are stale is mended this way, never by editing a page.
