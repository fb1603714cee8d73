* level-1 cards with known current factors: K = kp/2, Ld = ld, Vt = vto at tnom
.options tnom=25
.model nlevel1 nmos level=1 kp=120u vto=0.5 ld=0.05u lambda=0 gamma=0
.model plevel1 pmos level=1 kp=40u vto=-0.6 ld=0.04u lambda=0 gamma=0
