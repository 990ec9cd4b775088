# Site flip-flop master stuck at mid-supply

The first dpa_site held its master node at 0.72 V whenever the decoded enable was low, so ENS never fell and the cell timing bench saw every cell on. The master used a ratioed keeper (an inverter of W 0.42 um, L 1 um), and the pull-up path through two series decode pfets and a minimum pass gate could not overcome it.

Weakening the keepers to L 2 um and doubling the pass gate let the master switch, but the bench then found runts (next note). The keepers were replaced by clocked feedback.
