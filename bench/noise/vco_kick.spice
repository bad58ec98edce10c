* ----------------------------------------------------------------------------
* vco_kick.spice   charge kicks on the ring for its impulse sensitivity
* ----------------------------------------------------------------------------
* The driver sets the band bits, vctrl_v, stop, step, and the kick trains:
* amp (A) with edge and flat (s) gives each kick its charge, spacing is the
* time between kicks, count the kicks of a train, and first_n1, first_vp1,
* first_vn1 start the three trains.  first_n3, spacing_n3 and count_n3 set
* the shorter train that checks the stages' symmetry, and double_n1 and
* double_vn1 place one kick of twice the charge for the linearity check.

.include vco_setup.spice

* Top-level elements reach the ring's nodes by their flattened names.
Ikn1   0 xvco.n1  pulse(0 {amp}   {first_n1}   {edge} {edge} {flat} {spacing}    {count})
Ikvp1  0 xvco.vp1 pulse(0 {amp}   {first_vp1}  {edge} {edge} {flat} {spacing}    {count})
Ikvn1  0 xvco.vn1 pulse(0 {amp}   {first_vn1}  {edge} {edge} {flat} {spacing}    {count})
Ikn3   0 xvco.n3  pulse(0 {amp}   {first_n3}   {edge} {edge} {flat} {spacing_n3} {count_n3})
Idn1   0 xvco.n1  pulse(0 {2*amp} {double_n1}  {edge} {edge} {flat} {spacing}    1)
Idvn1  0 xvco.vn1 pulse(0 {2*amp} {double_vn1} {edge} {edge} {flat} {spacing}    1)

* held low at the operating point, see vco.spice
.ic v(xvco.n1)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam stop={stop} step={step}
.option method=trap
.save v(xvco.n1)
.control
set num_threads=1
tran $&step $&stop 0 $&step
wrdata vco_kick.txt v(xvco.n1)
.endc
