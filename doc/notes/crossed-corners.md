# Crossed corners

The locked corners put slow devices at -40 C with the low supplies and fast devices at 85 C with the high supplies. The specification's ranges also allow the crossings below, which tests/crossed/crossed.toml defines on top of the project's configuration. They run outside CI, one bench at a time (`signoff sim tests/crossed/crossed.toml BENCH --corner NAME`), and the locked corners stay as they are.

| Crossing | Devices | VDD18 | VDD33 | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 3.0 V | 85 C | high |
| ff_cold | ff | 1.98 V | 3.6 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 3.0 V | 85 C | low |
| ss_rlow | ss | 1.62 V | 3.0 V | -40 C | low |
| ff_rhigh | ff | 1.98 V | 3.6 V | 85 C | high |

ss_hot and ff_cold are also the ss and ff corners of the output power rows at 85 C and -40 C, which CI runs.

## What was run

| Block | Bench | Crossings | Result | Where |
|---|---|---|---|---|
| dpa_cell with dpa_driver | cell_timing | all five | every row met: pulse ratios, centre and width spreads, conduction 35.8 to 39.1 % | note on the cell timing bench |
| dpa_supply and dpa_bias | units | all five | unit_ratio missed at ff_hot_low (0.88 %) and ff_rhigh (0.52 %) against 0.5 %, met at the other three | note on the driver supply loop |
| dpa_supply and dpa_bias | stability (AC part) | all five | VDRV over VDD33 at 10 MHz -43.3 dB at ss_hot and -43.2 dB at ff_hot_low against -45 dB, met at the other three | note on the driver supply loop |
| dpa_supply and dpa_bias | startup | ss_hot | the release case does not settle within 2 us: VDRV is 4 % low when FAST opens and creeps | note on the driver supply loop |
| whole circuit | pout | ff_hot_low, ff_rhigh, ss_rlow | every row met, see below | this note |

## Whole circuit at full code

These come from `signoff sim tests/crossed/crossed.toml pout --corner ff_hot_low,ff_rhigh --at temp=85` and `signoff sim tests/crossed/crossed.toml pout --corner ss_rlow --at temp=-40`, on commit 5c0dcf5 (the settled start with the rail preload), schematic netlists.

| Crossing | Output power | DC power | Drain peak | Drain efficiency | Settled amplitude | Settled phase |
|---|---|---|---|---|---|---|
| ff_hot_low | 10.11 dBm | 51.2 mW | 4.47 V | 30.5 % | 0.011 % | 0.10 mrad |
| ff_rhigh | 8.39 dBm | 49.8 mW | 4.86 V | 21.0 % | 0.034 % | 0.28 mrad |
| ss_rlow | 9.87 dBm | 47.8 mW | 4.45 V | 30.1 % | 0.031 % | 0.56 mrad |

The whole circuit works at all three, and meets the output power, drain and settling rows. ff_rhigh gives the least power of the three, because the high sheet resistance lowers the reference current while the fast devices need less gate drive, so VDRV sits at 1.57 V.

## What failed

- unit_ratio at ff_hot_low and ff_rhigh, and the VDRV rejection at ss_hot and ff_hot_low, as above. The causes and three attempts at unit_ratio are in the note on the driver supply loop. Both rows are met at the locked corners, so they are not in signoff/pending, and they are recorded here as misses at the crossings.
- The release start-up at ss_hot. The wake-up row at the locked ss corner runs at -40 C and is met.
