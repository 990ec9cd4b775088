# Latency allowed by the function measure

The first function runs counted a cell as wrong when its first new pulse came later than 1.6 carrier periods after the falling CLK edge that retimes the code. At tt and ff no cell was wrong, but at ss and -40 C 174 turn-ons came exactly one carrier cycle later, each a full pulse with no second state change. The site drives the new enable about 0.5 ns after the CLK edge at ss, the cell stores it on the next falling LOG edge, and the following LOG pulse is the first new one, so the worst-phase latency is 1.5 periods plus the site delay. The measure now allows 2.5 periods, which leaves room for 1 ns of site delay. Recomputed on the same ss run (signoff run of commit 4a21cb2), the count is 0 at all three corners.
