# Runs outside CI

Two stress runs of the whole circuit are make targets that patch a copy of the project and run one bench at tt. Their patches are in tests/cases and say that they are not design changes.

| Target | What it changes | Result | Run |
|---|---|---|---|
| `make rowf-delay` | 1.8 kohm after each ROWF line buffer, about 50 ps later on the ROWF lines than on ROWS and COLN, so that the decode glitch of a row handover grows | function bench: 0 errors over 15 732 checked cycles, 64 codes | on a clean clone of commit 34283b9 |
| `make wakeup-settle96` | SETTLE at 96 clocks (853 ns) and a 940 ns run | wake-up 861.1 ns to within 0.5 dB, bias settled at 861.1 ns, against 1000 ns | on a clean clone of commit f1b0ab1 |

The wake-up at 96 clocks is set by the count, as at 64 clocks: the output reaches its final amplitude about 8 ns after the count ends, so the longest strap still meets the wake-up row at tt. Neither run was made at ss or ff.
