* -----------------------------------------------------------------------------
* nilda_spiral.sp   shielded spiral coil, pi model scaled by k
* -----------------------------------------------------------------------------

.subckt nilda_spiral P1 P2 SUB k=1
* series branch, 3.7 nH and 12.7 ohm at k = 1: Q = w L / Rs = 4.48 at any k
Ls      P1  M    {k*3.7n}
Rs      M   P2   {k*12.7}

* oxide and substrate, port 1 side; growing with k, they lower the
* one-port Q of the larger coils
Cox1    P1  N1   {k*150f}
Rsub1   N1  SUB  {3.6k/k}
Csub1   N1  SUB  {k*34f}

* oxide and substrate, port 2 side
Cox2    P2  N2   {k*150f}
Rsub2   N2  SUB  {3.6k/k}
Csub2   N2  SUB  {k*34f}
.ends nilda_spiral
