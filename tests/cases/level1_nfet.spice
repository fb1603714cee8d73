* level1_nfet: square-law stand-in for the kit's nfet in the benches' bitline cells
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
m1 d g s b cell_nfet w={w * 1u} l={l * 1u}
.model cell_nfet nmos level=1 vto=0.5 kp=100u
.ends sky130_fd_pr__nfet_01v8
