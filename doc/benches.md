# Benches

Each row of the specification is judged by one plain ngspice deck in `benches/`, which signoff runs at the row's corners. A bench prints its figure only when the run shows that the circuit did what the row assumes. A dead latch, a stuck DOUT or a search that ran off its range therefore gives no figure or a failing one, never a plausible number. This note covers the energy, offset, resolve, wake and macro benches.

A bench that rejects a run says why in its log and leaves the figure out. Such lines never begin with "error", because signoff takes those as a simulator failure. Only a measure that did not run is reported as an error, and it voids the run.

## Acceptance

| Bench | Figure | Printed only when |
|---|---|---|
| energy | read_fj | at each of the codes −15, 0 and +15, every one of the four counted reads leaves DOUT at its pair's bit, above 0.9 or below 0.1 of VDD_AO, 4.75 ns into its cycle |
| offset | untrimmed_mv | the 11-step bisection over ±80 mV saw DOUT at a clean 1 and at a clean 0, and neither end of its last interval is an end of the range |
| resolve | delay_ns | at each code the 12-step search over ±100 mV passed the same test, and the three checked reads at trip − 50, trip + 50 and trip − 50 mV were right at a clean level |
| wake | wake_ns | every VDDV is below 50 mV at release, every DOUT stays below 0.1 VDD_AO from release until read 1 fires, read 1 is right for a release 4.9 ns before it fires, and a correct read follows the first wrong one |
| macro | correct_reads | the search lies between 60 ns and the first rise of PRE_B, CAL_DONE rose before the counted reads, the trial reads found a word-line pulse between 0.1 and 0.75 ns, and the split at SAE of every counted read is within 3 mV of 50 mV |

The energy figure is the worst of the three codes, each in its own transient with a settling read before the four counted ones. The resolve delay is taken only on a read whose predecessor was also right, so DOUT has crossed once on each edge, and it is the worst of six.

## Wake

The first read after a release is read 1, whose SAE rises at 7.6 ns. For an early release it is right, and the wake time falls as the release moves later. Past some release time read 1 fails, read 2 is the first correct read, and the wake time jumps by a cycle. The worst case lies just after that point.

The bench finds it by bisection of the release time between 2.7 and 7.6 ns. Each step is its own transient to 10 ns, with VDDV from 0 V, and asks only whether read 1 is right. After eight steps the latest release at which read 1 is right is known to 19 ps. A last run at the first failing release goes on to read 3, and the wake is the time from release until the last toggling DOUT of the first correct read crosses 0.9 or 0.1 of VDD_AO.

A read in which no DOUT toggles has no time and does not count, so the data is chosen to make every failed read 1 leave some column to toggle in read 2. Columns 0 to 3 read data that flips every read, columns 4 and 5 data that flips every second read, and columns 6 and 7 a fixed 1 and 0.

| Read 1 came out | Columns that must toggle in read 2 |
|---|---|
| right but too late for its check | 0 to 5 |
| inverted on every column | 6 and 7 |
| with read 0's data, left on bitlines that the short precharge after a late release did not restore | 4 and 5 |
| all 0 or all 1 | half of them |

At ss, 105 °C the first cut of the column came out of the failed read 1 with read 2's data on every column of an earlier pattern (four alternating and four fixed columns), so read 2 was right with no DOUT toggling and the bench fell back to read 3. With columns 4 and 5 added, read 2 is timed.

Every run also checks that no DOUT rises between release and the rise of SAE for read 1, whether the release lands in precharge, in develop or with SAE high. The first cut of the column failed this in every run, as its DOUT driver was enabled while VDDV was still low. The present column drives DOUT from a set-reset latch on VDD_AO that PD clears, and holds the latch off after a release until SAE has been seen low, so a release with SAE high no longer fires the latch on the rising VDDV.

| Corner | Worst wake (ns) |
|---|---|
| ss, 1.62 V, −40 °C | 7.31 |
| ss, 1.62 V, 105 °C | 7.79 |

The release is the time at which the PD source starts to fall. These figures are from one `signoff sim signoff/klovis_sense.toml wake --corner ss` run with the core extracted (sa_latch and trim_array drawn, the other blocks on the schematic). The first cut of the bench, with six fixed release times, reported 6.63 and 6.83 ns on the first cut of the column, and missed the worst release.

## Macro

The macro bench (`benches/macro.py` writes `benches/macro.sp`) runs the eight columns with the trim logic through d_cosim.

| Time (ns) | Event |
|---|---|
| 1 | PD falls |
| 2 | RST_N rises |
| 3 | CAL_START rises, held by the logic until it can serve the request |
| 62.6 | first SAE, with PRE_B low since 0 |
| 65 | CAL rises, the search starts at the earliest edge that the logic allows |
| 140 | CAL falls |
| 140, 145, 150 | trial reads, PRE_B and the word line toggle from 141.8 ns |
| 150 | CAL_DONE rises |
| 155 to 475 | 64 counted reads |

The bitline cells are fixed, and the word-line pulse sets the split. At the SAE of each trial read the bench takes the mean split of the eight selected pairs and sets the next pulse width by proportion after the first trial and by the secant through the last two after that. The counted reads keep the last width, and each read's split is measured at its SAE.

The bit of pair p in column c is (p + c) mod 2, and cycle n reads pair n mod 4, so every column's data alternates from read to read and neighbouring columns hold opposite bits. A read is correct when every DOUT sat at the previous bit's clean level when SAE rose and holds its own bit at a clean level 4.7 ns into the cycle. A column that does not fire fails every read.

| Corner | Pulse of the third trial (ns) | Split at SAE, counted reads (mV) | Correct reads | CPU (min) |
|---|---|---|---|---|
| tt | 0.245 | 49.85 to 49.92 | 64 | 6.5 |
| ss | 0.341 | 49.97 to 50.24 | 64 | 6.8 |
| ff | 0.185 | 49.96 to 50.18 | 64 | 6.7 |

The figures come from one `signoff sim` run at each corner on the schematic. The first cut of the bench read at 70 and 80 mV at tt and ff and took 13.5 minutes at tt.

Most of the saving comes from the step. ngspice keeps one maximum step for a whole transient, and the logic's Icarus image runs once a session, so the step cannot be made coarser for the idle stretches alone. The bench runs at 100 ps throughout and saves only DOUT, the bitlines, CAL and CAL_DONE. Before the cells were made stronger (access length 5 µm, now 4 µm), the deck was run at tt with a 50 ps and a 100 ps step. Both gave 64 correct reads, with splits of 49.92 to 50.06 mV and 49.64 to 49.75 mV, in 9.3 and 7.2 minutes.

## Tests

The searches and judgements are tested with the comparator stand-in (`tests/cases/comparator_column.spice`), whose trip, trim step and delay are parameters. `tests/cases/comparator_in_column.spice` wraps it in what the benches need of a column: precharge while PRE_B is low, a header with a known RC into VDDV, DOUT held low while PD is high, and loads and slow outputs at a chosen code. The bitline cells are square-law nfets (`tests/cases/level1_nfet.spice`). Each run takes about a second.

| Bench | Known answers | No figure |
|---|---|---|
| energy | 100 µA on VDD, 10 µA on VDD_AO and 100 kΩ on SAE give 900, 90 and 70 fJ a read; 50 µA more at one code, each of the three in turn, gives 450 fJ more | trip above or below the split, DOUT stuck low or high |
| offset | trips of +23.4, −61.7 and ±79 mV within 0.08 mV | trips of ±85 and +79.99 mV, DOUT stuck low or high |
| resolve | trips at the three codes within 0.05 mV; delays of 0.3 and 0.6 ns; a DOUT slowed by 0.21 ns at each code in turn, and on either edge, sets the figure | a trip beyond the range at one code, DOUT stuck low or high |
| wake | header RCs of 0.6 and 1 ns give the expected worst wake within 19 ps; a slow column first or last adds its delay; a column that keeps its level is not timed; a first read inverted on every column does not move the figure | DOUT pulsing in the wake, VDDV charged before release, DOUT stuck, a header too slow for any release |
| macro | 64 reads at 50 ± 1 mV; one column with SAE on VSS gives 0 correct reads; weaker cells in the first or the last column set the lowest split | cells too weak for the split, one weak column, a late calibration |

## Planted fault

`tests/faults/sae_strap_missing.patch` leaves out the strap from the column's SAE to the latch, so the latch's SAE pin sits on VSS and it never fires. signoff runs it against the energy row and against the macro's typical row.

| Bench | Result on the patched copy (tt, schematic, `signoff sim`) |
|---|---|
| energy | no figure, as DOUT stays at 1.8 V and reads 1 and 3 are wrong at every code (the energy would have read 150 fJ) |
| macro | 0 correct reads, as every DOUT stays near 0 V (split 49.97 to 50.30 mV) |

The energy row is not met yet, so signoff cannot count a catch on it until it is. The macro's catch was also confirmed by signoff's own fault check, run alone (`signoff run --only faults` on a configuration that held the macro bench and this fault).
