* ----------------------------------------------------------------------------
* lpf.spice    unit testbench of the loop filter
* ----------------------------------------------------------------------------

.include corner.spice
.include ../../ip/lpf.spice

* ----------------------------------------------------------------------------
* supplies and controls
* ----------------------------------------------------------------------------

Vdd    vdd      0        {vdd}
Vpre   preset   0        {vdd}
Vctrl  vctrl    0        dc 0.85 ac 1

* ----------------------------------------------------------------------------
* device under test
* ----------------------------------------------------------------------------

Xlpf   vdd 0 vctrl preset lpf

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------

.control
set num_threads=1

* preset: tap voltage, divider current and the resistance seen from vctrl
op
let i_held = i(Vctrl)
let tap = v(xlpf.tap)
let divider_ua = -1e6*i(Vdd)
print tap divider_ua
alter Vctrl dc=0.95
op
let r_series = 0.1/(op1.i_held - i(Vctrl))
let r_switch = (v(xlpf.c1) - v(xlpf.tap))/(-i(Vctrl))
print r_series r_switch

* preset released: leakage into vctrl and supply current
alter Vctrl dc=0.85
alter Vpre dc=0
op
let leak_na = 1e9*i(Vctrl)
let supply_na = -1e9*i(Vdd)
print leak_na supply_na

* capacitance seen from vctrl, and its impedance at the reference frequency
ac dec 20 10k 1g
let c_pf = 1e12*imag(-i(Vctrl))/(2*pi*frequency)
let z_ohm = mag(1/i(Vctrl))
meas ac c_total_pf find c_pf at=10k
meas ac z_50mhz_ohm find z_ohm at=50meg
.endc

.end
