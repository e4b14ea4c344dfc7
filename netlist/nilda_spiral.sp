* -----------------------------------------------------------------------------
* nilda_spiral.sp   shielded spiral coil, pi model scaled by k
* -----------------------------------------------------------------------------
* k = 1 is the reference coil: 3.7 nH, 12.7 ohm series, 150 fF oxide,
* 3.6 kohm and 34 fF substrate on each side. Series Q = w L / Rs = 4.48 at
* every k, while the one-port Q falls with k because the oxide and substrate
* branches grow with the coil.

.subckt nilda_spiral P1 P2 SUB k=1
* series branch
Ls      P1  M    {k*3.7n}
Rs      M   P2   {k*12.7}

* oxide and substrate, port 1 side
Cox1    P1  N1   {k*150f}
Rsub1   N1  SUB  {3.6k/k}
Csub1   N1  SUB  {k*34f}

* oxide and substrate, port 2 side
Cox2    P2  N2   {k*150f}
Rsub2   N2  SUB  {3.6k/k}
Csub2   N2  SUB  {k*34f}
.ends nilda_spiral
