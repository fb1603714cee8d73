# Model of the column

The model predicts one column's trim transfer, its regeneration time constant, its resolve delay at a 50 mV split and an estimate of its error rate from a handful of parameters. It lives in `model/` and reads like its equations. The laws of the latch are the sizing flow's own (`integration_time`, `imbalance`, `regeneration_time` and `trim_shift` in `sizing/equations.py`), so the flow's `Column` and the model cannot drift apart. Only the parameters differ: the flow takes them from its device fits and schematic decks, the model from block runs of the netlist that signoff hands it, which is the extracted core (sa_latch and trim_array from their layouts) in every run below.

Everything runs in one command bench, `model` in `signoff/klovis_sense.toml` (`benches/column_model.py`). At each corner it runs four short decks of the latch and trim array, builds the parameters, runs the resolve bench's own deck at the same corner, and prints the model beside the transistors:

```
signoff sim signoff/klovis_sense.toml model --corner tt
```

## Equations

Units are fF, V, uA, uA/V and ns, so C V / I comes out in ns. P and Q are the sides of INP and INN, and W is the side that wins a read (P when DOUT goes to 1).

**Trim transfer.** A read is even when both sides end integration together (Integration, below). Each side must remove the charge Q = C_TP (V1 + V2) + C_X V2 from its TP and X nodes, so the side currents stand in the ratio of those charges. With I_P + I_Q = It and I_P - I_Q = gm Vin that gives

    Vtrip = 2 (Id/gm) (Q_P - Q_Q) / (Q_P + Q_Q)

X carries no weight, so its charge dilutes the trim.

A positive code adds the weights of its bits to C_P, a negative code to C_Q, and CAL adds its half-unit pair to both. `trim_mv(code)` is Vtrip at the code with CAL low (zero at code 0), and `cal_mv(code)` is what CAL high adds at that code. As an example, take bit 0 adding 0.33 fF to a 10 fF TP node, with 10 fF on X, V1 = 0.9 V, V2 = 0.8 V and Id/gm = 118 mV. The charges are 17.56 and 25 fC, so code +1 moves the trip by 2 x 118 x 0.33 x 1.7 / 50.56 = 2.6 mV. Without X's charge the same numbers would give 3.8 mV. The law compresses towards the ends of the range, where the added capacitance is no longer small against the node.

**Integration.** The tail node first falls from its reset level on the whole tail current, then half the tail current takes the winning TP down by V1, to the cross nfet's turn-on, and X with it by V2 = |Vtp|:

    t_int = C_tail dV_tail / It + (C_W V1 + (C_W + C_X) V2) / (It / 2)

C_W is the winner's TP with the weights of the code on its side, so a code slows only the reads that its own side wins. V1 solves V1 = Vt(Vsb = VDDV - V1) for the cross nfet with a linear body effect, V1 = Vt(VDDV) / (1 + gamma).

**Regeneration.** When integration ends, X and Y stand apart by the pair's current difference over that time, dV0 = gm (50 mV) t_int / (C_W + C_X), at most VDDV/2. The difference then grows as exp(t / tau) to the supply while the winner, now on the whole tail current, carries X and TP the rest of the way down to VDDV/2:

    t_regen = tau ln(VDDV / dV0) + (C_W + C_X) (VDDV/2 - V2) / It

**Resolve delay.** SAE to DOUT is the SAE buffer, the latch and the output chain, the first and last measured in a block run for each DOUT edge:

    t_delay(code, data) = t_buffer(edge) + t_int + t_regen + t_output(edge)

**Noise, an estimate.** ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is estimated from `.noise` at the balance point: inputs equal, SAE high, TP, TQ, X and Y held at VDDV, the output being the difference of the currents into TP and TQ, referred to INP. The pair integrates that current for t_int, so its density S(f) is weighted by the integrator's |sin(pi f T)/(pi f T)|^2 with T = t_int:

    sigma_n^2 = integral from 1 kHz to 100 GHz of S(f) sinc^2(f t_int) df

The noise of the regeneration, the bitlines and the mux is left out. The estimated error rate of a read at 50 mV, with the worst residual offset that the model's transfer leaves after a rounding search (half its largest step), is Q((50 mV - residual) / sigma_n). It is printed as its log10, because it is far below what a double can hold.

## Parameters and the runs that give them

All four block decks are built in `model/decks.py` on the latch flattened from the signoff netlist, with trim_array beside it and the column's SL and SLB wire estimates on the inputs. The devices of the block file are found in the extracted netlist by what they connect, because extraction renames them and splits them into fingers.

| Parameter | Symbol | Block run |
|---|---|---|
| tail current, Id/gm and gm of the input pair | It, Id/gm, gm | `nodes`: operating point at the start of integration, SAE high, inputs at VDD, TP, TQ, X and Y held at VDDV, the run latch held set |
| node capacitances at code 0 | C_TP, C_TQ, C_X, C_tail | `nodes`: AC at 100 MHz through the holding sources (TP with Y moving alike, TQ with X), a current into the tail node |
| each bit's weight on each side, CAL's pair | dC | `nodes`: the same with one bit on, or CAL high, less code 0 |
| tail drop | dV_tail | `nodes`: the tail node after a reset (SAE low) less its integrating level |
| cross nfet's turn-on, cross pfet's threshold | V1, V2 | `nodes`: the cross nfet's vth with TP at VDDV and 0.5 V lower, the cross pfet's vth |
| SAE buffer and output chain | t_buffer, t_output | `timing`: reads at -50, +50 and -50 mV, code 0, inputs through 2 kohm into 60 fF; SAE to saei at VDDV/2, X or Y through VDDV/2 to DOUT at VDD_AO/2 |
| regeneration time constant | tau | `regeneration`: one read at 1 mV after one at -50 mV; ln abs(X - Y) fitted from 20 to 200 mV |
| input-referred noise density | S(f) | `noise`: `.noise` at the balance point, sparse solver |

The model takes TP and TQ at code 0 as equal, at their mean. The holding sources make them differ by about 0.7 fF, which the trip at code 0 (under 0.4 mV on transistors) shows is not the latch's own.

## Against the transistors

The bench runs `benches/resolve.sp` as it is, with one echo added ahead of its worst-of test, so that each checked read's delay is written out: trip found by bisection at codes -15, 0 and +15, then trip + 50 mV (DOUT rises) and trip - 50 mV (DOUT falls). `delay_error_pct` is the worst of the six reads of |model - transistors| / transistors. This is the stricter reading. The worst model delay against the worst transistor delay would give 9.0, 8.8 and 9.3 % at tt, ss and ff. The locked row `model_delay` holds it to 15 % at every corner.

The model's delay is a prediction from the parameters above. No figure of the resolve run enters it, and none of its parameters was chosen by comparison with it. The laws of integration and regeneration were checked only against the node waveforms of a block run at code 0 and 50 mV (a scratch run at tt). There the sizing flow's earlier regeneration law, which carried X and TP another VDDV/2 on half the tail current, gave about 240 ps where X took about 130 ps from the end of integration to VDDV/2, so the shared law now slews the rest of the way on the whole tail current.

Figures from `make transfer-tables` on 2026-12-25 (the run after the trim law took X's charge in), which runs the model bench at each corner on the extracted core (signoff's table says "on the schematic" because power_gate, precharge_eq and column_mux are not drawn). "Model" figures come from the model's equations, "transistors" from the resolve bench's own reads in the same run.

| Figure | Source | tt | ss | ff |
|---|---|---|---|---|
| delay_error_pct, worst of six reads | model against transistors | 11.1 % | 11.6 % | 10.9 % |
| resolve delay, worst of six | model | 0.817 ns | 1.187 ns | 0.657 ns |
| resolve delay, worst of six | transistors | 0.749 ns | 1.091 ns | 0.601 ns |
| tau | model, from the regeneration run | 74.6 ps | 80.0 ps | 63.4 ps |
| t_int, code 0 | model | 243 ps | 340 ps | 182 ps |
| mean trim step, codes -15 to +15 | model | 2.31 mV | 1.69 mV | 2.95 mV |
| trim_mv at code +15 | model | 34.7 mV | 25.4 mV | 44.3 mV |
| trip at code +15 less code 0 | transistors, held-code deck (`make trim-transfer`) | 38.3 mV | 26.4 mV | 49.2 mV |
| largest step over the mean step | model | 1.15 | 1.14 | 1.15 |
| cal_mv at code 0 | model | 1.33 mV | 0.98 mV | 1.72 mV |
| worst residual after a rounding search | model | 1.33 mV | 0.96 mV | 1.70 mV |
| input-referred noise | model, an estimate | 387 uV rms | 303 uV rms | 498 uV rms |
| log10 of the error rate at 50 mV less the residual | model, an estimate | -3444 | -5707 | -2049 |

The six reads at tt (same run):

| Code | DOUT | Model | Transistors | Error |
|---|---|---|---|---|
| -15 | 0 | 0.817 ns | 0.749 ns | +9.0 % |
| -15 | 1 | 0.626 ns | 0.623 ns | +0.5 % |
| 0 | 0 | 0.750 ns | 0.729 ns | +2.8 % |
| 0 | 1 | 0.626 ns | 0.604 ns | +3.7 % |
| +15 | 0 | 0.750 ns | 0.748 ns | +0.2 % |
| +15 | 1 | 0.693 ns | 0.624 ns | +11.1 % |

The worst reads at every corner are those where the weighted side wins. The model charges the whole of the code's weights to the integration, which puts 56 to 91 ps on such a read, while the transistors show about 20 ps at tt. The weights' capacitance is taken at the start of integration, with TP at VDDV, and probably counts for less as TP falls.

The first law of the trim balanced the side capacitances alone and left X's charge out. Its transfer sat 25 to 35 % above the transistors of the same extracted core (code +15 at 47.6 mV against 38.3 mV at tt), which `make trim-transfer` showed. The law above follows from the model's own integration equation, and with it the model sits 4 to 10 % below the transistors at code +15 and within 6 % at code +1 (2.67 mV against 2.84 mV at tt). The plot `doc/trim_transfer_corners.png` draws both at the three corners.

The model's steps compress towards the ends of the range by about 15 %. CAL's half unit weakens towards the far end of the positive side and grows on the negative side, because its common unit is weighed against a side that the code has already loaded. At ff it falls from 1.7 mV at code 0 to 0.35 mV at code +15. The forced-split drift row shows residuals near the ends of the range of up to 3.4 mV at ff, against 1.9 mV for the mismatch samples, which agrees with a rounding that works less well there. The held-code deck (`benches/held_code.sp`) on the same extracted core at ff, run by hand with CAL held low and then high at four codes, shows the same:

| Code at ff | -12 | 0 | +12 | +14 |
|---|---|---|---|---|
| cal_mv, model | 2.46 | 1.72 | 0.55 | 0.41 |
| CAL's shift of the trip, transistors (held-code deck) | 2.64 | 1.86 | 0.59 | 0.44 |

With a local step of about 3.1 mV near code +14, a search there leaves at most the step less CAL's shift, 2.7 mV on transistors, and near code -12 at most CAL's shift, 2.6 mV, both within the specification's 4 mV.

The bench took 54 CPU-seconds a corner in that run (`/usr/bin/time`, 162 s for the three), of which the resolve run is most.

## Trim transfer tables

`make transfer-tables` (`python3 -m model transfer`) runs the model bench through `signoff sim` at tt, ss and ff and copies the transfer that it writes into `tests/cases/logic/trim_transfer_tt.txt`, `_ss.txt` and `_ff.txt`. Each has two comment lines and 31 rows, codes -15 to 15, of `code trim_mv cal_mv`: the column reads DOUT = 1 when V(INP) - V(INN) exceeds trip(0) + trim_mv, plus cal_mv while CAL is high. The tables are committed with their generator and are not edited by hand.

## Row and planted fault on the model

The row `model_trim_steps` holds the model's largest step between adjacent codes to 1.5 mean steps at every corner. A rounding search leaves at most half the step that holds the offset, so 1.5 steps leave 0.75 of the largest step, 5.0 mV at ff and 105 C, which is 3.75 mV and within the specification's 4 mV residual. The healthy core gives 1.14 to 1.15.

The planted fault `trim_bit1_short` (`tests/faults/trim_bit1_short.patch`) types bit 1's two weights at the unit length in the block file, and the drawn core follows it. Codes 1 and 2 then trip alike and code 4 lies two units above code 3. In the CI run of 2026-12-26 the fault gave a largest step of 2.33 to 2.39 steps over tt, ss and ff, so the row fails at every corner. An earlier copy with the first law of the trim gave 2.42, 2.40 and 2.46 steps, while `model_delay` stayed met (10.6, 11.0 and 10.5 %).

## Tests

`tests/test_model.py` holds the laws to hand-worked answers (a factor of 2 in the side current or a swapped sign fails), the transfer of a binary and of a bit-1-short trim, the tau fit on an exponential behind wiggles, the integrator's noise on a white density, the worst read in either order, the mapping of the resolve run's echoed reads on the comparator stand-in, and the committed tables' format. A missing, repeated or garbled read, block-run value or noise spectrum fails. One case is a listed miss: the stand-in's `slow_edge` slows both DOUT edges in the resolve bench, so a run cannot show which data a read was.
