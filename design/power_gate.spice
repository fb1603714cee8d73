* power_gate: PD level shifter, PMOS header and MIM decoupling of one column
.subckt power_gate VDD VDD_AO VDDV VSS PD PDH PDBH

* Every pfet that is off in power-down with the full supply across it has l=0.3. At ff, 105 C
* the l=0.15 bin leaks about 0.1 uA/um there and l=0.3 about 6 pA/um, mostly drain junction.

* input inverter on VDD_AO
xain pdb_ao PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, pulls down only on power-down entry
xaip pdb_ao PD VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wake edge into xsn2

* cross-coupled shifter on VDD
xsn1 shift_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xsp1 with PD at 1.62 V and VDD at 1.98 V
xsn2 shift pdb_ao VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wake edge, overpowers xsp2 at the same crossing
xsp1 shift_b shift VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so either nfet wins at any supply crossing
xsp2 shift shift_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, matched to xsp1

* header driver
xbn1 pdh_b shift VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, power-down entry is not timed
xbp1 pdh_b shift VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wake edge into xbn2, sees only its gate
xbn2 PDH pdh_b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens the header, about 0.2 pF of gate in 0.1 ns
xbp2 PDH pdh_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes the header, power-down entry is not timed

* PDBH driver, eight keeper gates
xbn3 PDBH PDH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the keepers on, power-down entry is not timed
xbp3 PDBH PDH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keepers off within 0.5 ns of the header opening

* header and decoupling
xhdr VDDV PDH VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ VDDV within 2 % 1.1 ns after PD falls at ss, -40 C
xdecap VDDV VSS sky130_fd_pr__cap_mim_m3_1 w=4.4 l=55 $ 0.5 pF in the column pitch, serves the latch reset burst

* wire estimates
cwpdh PDH VSS 3f
cwpdhb pdh_b VSS 1f
cwpdbh PDBH VSS 5f
cwvddv VDDV VSS 10f
.ends power_gate
