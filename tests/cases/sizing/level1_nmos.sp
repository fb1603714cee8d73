.model nlevel1 nmos level=1 kp=120u vto=0.5 ld=0.05u lambda=0 gamma=0
vg g 0 1.0
vd d 0 1.8
vd1 d d1 0
vd2 d d2 0
vd3 d d3 0
vd4 d d4 0
m1 d1 g 0 0 nlevel1 w=10u l=0.5u
m2 d2 g 0 0 nlevel1 w=10u l=1u
m3 d3 g 0 0 nlevel1 w=10u l=2u
m4 d4 g 0 0 nlevel1 w=10u l=4u
