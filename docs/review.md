# Woolatch review table

One row for each serious finding of the plan's design review (R1-R12, Design review of the Woolatch plan), and one
for each case of the second review of the plan (C1-C3, read from the plan and the specification, nothing simulated
by that review). Each row names the test or run that answers it and what it gave. A row whose part is not built yet
says so and stays open. Figures name their run: a `signoff run` writes `build/signoff/woolatch/`, and a
`signoff sim ... --corner X` writes `build/signoff/woolatch.sim.BENCH/spec/BENCH/X/`.

| id | finding | test or run | result |
|---|---|---|---|
REVIEW_ROWS
