# logic_offset, attempt 1: integer passes

Search: two passes of five whole-code trials each, the second with the replica input and the thresholds swapped, and the code the rounded mean of the two passes' codes (revision 15a480e).

Run: the logic bench, `signoff sim signoff/lakro.toml logic`, with a comparator offset of a quarter and of half a code step of either sign over RC 0.72 to 1.35.

Result: 286 of 800 offset cases more than half a step from the code needed.

Why it misses: two rounded codes cannot be averaged. A latch offset of half a step makes the passes read 5 and 4 where the trip is 4.53, and their rounded mean is a whole step off (design review R2).
