# Short gate pulses at ss: the cell flip-flop near threshold

## What was seen

The enable sweep of the cell timing bench gave a shortest gate pulse of 0.923 of the median at ss. The deck set `.param vdd=1.8 vdd33=3.3` after the corner parameters, so that run had 1.8 V on the sites. With the line removed and the true ss supplies (1.62 V, 3.0 V, -40 C), the same deck still gave 0.923: one pulse in the sweep was 53 ps short and a second was 0.986 (`signoff sim` of the deck of commit cdb029b without that line, at ss). Both followed an enable that rose about 230 ps before a falling LOG edge.

## Cause

At ss and -40 C the thresholds of nfet_01v8 and pfet_01v8 (W 0.84 um, L 0.15 um) are 0.84 V and 0.86 V, together more than the 1.65 V of VDRV. Three things followed in the old flip-flop:

- The master took ENS through a pass gate, and near mid-rail neither of its devices conducts. The master node trailed the enable by about 0.4 V, so LOG fell while it was still near mid-rail.
- At mid-rail the pfet_01v8 gives 4.6 uS against 72 uS for the nfet, so the master latch had almost no loop gain there. The stored value regenerated with a time constant of about 90 ps and settled after LOG had risen again, and the gate pulse started late.
- The slave pass gate had the same dead zone, and the site's ENS edge took about 450 ps at ss.

A bisection of the enable arrival on the old flip-flop (a scratch deck with the wider site driver below, not kept) gave a gate pulse 120 ps short at 1 ps from the capture point and 260 ps short at 0.1 ps. A sweep in 5 ps steps therefore lands in the failing window at almost every crossing.

## Fix

The flip-flop of dpa_cell now has clocked inverters in place of both pass gates, so the master and slave inputs have gain at every level. The master latch uses nfet_01v8_lvt and pfet_01v8_lvt (0.72 V and 0.55 V thresholds at ss and -40 C, 209 uS and 46 uS at mid-rail), and its forward pfet is 1.68 um so that mb follows m before LOG falls. The line driver of dpa_site has twice the width. The 37 % gate conduction also leaves LOG low for about 700 ps instead of 555 ps.

The flip-flop resolution bench bisects the clock time to the capture point and measures the first gate pulse just before it. Run at each corner with `signoff sim tests/resolution/resolution.toml cell_resolution --corner tt` (then ss and ff), it gives:

| Distance from the capture point | 1 ps | 100 fs | 30 fs | 10 fs |
|---|---|---|---|---|
| Gate pulse shortfall at tt | 0.00 ps | 0.00 ps | 0.00 ps | 0.00 ps |
| Gate pulse shortfall at ss | 0.00 ps | 0.01 ps | 0.14 ps | 1.3 ps |
| Gate pulse shortfall at ff | 0.00 ps | 0.00 ps | 0.00 ps | 0.00 ps |

The full pulse is 380 to 388 ps wide in that bench, whose LOG is a pulse source with the edges and conduction of the pre-driver. Closer than a few femtoseconds the bisection no longer converges. A pulse 5 % short (19 ps) therefore needs an arrival within a few femtoseconds of the capture point. A sweep in 5 ps steps crosses four capture points and lands that close with a probability of a few in a thousand.

With the cell timing bench, the shortest and longest gate pulses over the sweep are now:

| Corner | tt | ss | ff |
|---|---|---|---|
| Shortest, of the median | 0.994 | 0.993 | 0.996 |
| Longest, of the median | 1.007 | 1.007 | 1.008 |

These come from `signoff sim signoff/dubhe_polar.toml cell_timing --corner tt,ss -j 2` and `signoff sim tests/crossed/crossed.toml cell_timing --corner ff,ss_hot -j 2` on commit 7f7a979.
