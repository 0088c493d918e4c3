# logic_offset, attempt 3: fractional trials, rounding of 4/8

Search: as attempt 2, with the code min((S + 4) >> 3, 31), a rounding of exactly half a step with nothing added for each pass's truncation (revision a0c5c9c).

Run: the logic bench, `signoff sim signoff/lakro.toml logic`, with the same offset cases as attempt 2.

Result: 2 of 808 offset cases more than half a step from the code needed, the worst 0.508 step at needed code 2.4922 with a half-step offset of either sign. The same bench run at revision 84dd2aa, in its `.ci/run` from a fresh clone, gives the same figures.

Why it misses: the bias of the mean (design review F2) does not depend on the rounding, so no rounding of the sum removes it.
