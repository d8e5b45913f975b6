* ============================================================================
* static.sp  --  DC transfer with the LO held high
* ============================================================================

.include interface.inc

* ----------------------------------------------------------------------------
* LO held high, so every on cell steers into outp
* ----------------------------------------------------------------------------
vlo_p     lo_src_p  0        {vddd}
vlo_n     lo_src_n  0        0
rlo_p     lo_src_p  lo_in_p  100
rlo_n     lo_src_n  lo_in_n  100

* ----------------------------------------------------------------------------
* Code bits from one swept step count
* ----------------------------------------------------------------------------
* Each step switches exactly one cell (binary bits in Gray order, reversed in
* every other block of 16), since every switching cell costs Newton iterations.
* The offsets in next() and last() keep floor() clear of the sweep's rounding.
.func next(s)       {floor(s + 0.75)}
.func last(s)       {floor(s + 0.25)}
.func held(s)       {s - floor(s + 0.25) > 0.25 ? 1 : 0}
.func block(n)      {floor(n/16)}
.func walk(n)       {block(n) - 2*floor(block(n)/2) > 0.5 ? 15 - n + 16*block(n) : n - 16*block(n)}
.func bitof(x,k)    {floor(x/2**k) - 2*floor(x/2**(k + 1))}
.func differ(a,b)   {a + b - 2*a*b}
.func therm(n,k)    {block(n) > k ? 1 : 0}
.func binary3(n)    {bitof(walk(n), 3)}
.func binary2(n)    {differ(bitof(walk(n), 3), bitof(walk(n), 2))}
.func binary1(n)    {differ(bitof(walk(n), 2), bitof(walk(n), 1))}
.func binary0(n)    {differ(bitof(walk(n), 1), bitof(walk(n), 0))}

* A changing bit stops a quarter short at the half step, since a full step can
* throw the switching cell's nodes far past the rails and into gmin stepping.
* Fractions from 0.15 to 0.5 fell back more often at slow_cold.
.param ease = 0.25
.func drive(new,old,s) {new + ease*held(s)*(old - new)}

vstep     step      0        0
btherm0   therm0   0  v = {vddd} * drive(therm(next(v(step)), 0),  therm(last(v(step)), 0),  v(step))
btherm1   therm1   0  v = {vddd} * drive(therm(next(v(step)), 1),  therm(last(v(step)), 1),  v(step))
btherm2   therm2   0  v = {vddd} * drive(therm(next(v(step)), 2),  therm(last(v(step)), 2),  v(step))
btherm3   therm3   0  v = {vddd} * drive(therm(next(v(step)), 3),  therm(last(v(step)), 3),  v(step))
btherm4   therm4   0  v = {vddd} * drive(therm(next(v(step)), 4),  therm(last(v(step)), 4),  v(step))
btherm5   therm5   0  v = {vddd} * drive(therm(next(v(step)), 5),  therm(last(v(step)), 5),  v(step))
btherm6   therm6   0  v = {vddd} * drive(therm(next(v(step)), 6),  therm(last(v(step)), 6),  v(step))
btherm7   therm7   0  v = {vddd} * drive(therm(next(v(step)), 7),  therm(last(v(step)), 7),  v(step))
btherm8   therm8   0  v = {vddd} * drive(therm(next(v(step)), 8),  therm(last(v(step)), 8),  v(step))
btherm9   therm9   0  v = {vddd} * drive(therm(next(v(step)), 9),  therm(last(v(step)), 9),  v(step))
btherm10  therm10  0  v = {vddd} * drive(therm(next(v(step)), 10), therm(last(v(step)), 10), v(step))
btherm11  therm11  0  v = {vddd} * drive(therm(next(v(step)), 11), therm(last(v(step)), 11), v(step))
btherm12  therm12  0  v = {vddd} * drive(therm(next(v(step)), 12), therm(last(v(step)), 12), v(step))
btherm13  therm13  0  v = {vddd} * drive(therm(next(v(step)), 13), therm(last(v(step)), 13), v(step))
btherm14  therm14  0  v = {vddd} * drive(therm(next(v(step)), 14), therm(last(v(step)), 14), v(step))
bbin3     bin3     0  v = {vddd} * drive(binary3(next(v(step))), binary3(last(v(step))), v(step))
bbin2     bin2     0  v = {vddd} * drive(binary2(next(v(step))), binary2(last(v(step))), v(step))
bbin1     bin1     0  v = {vddd} * drive(binary1(next(v(step))), binary1(last(v(step))), v(step))
bbin0     bin0     0  v = {vddd} * drive(binary0(next(v(step))), binary0(last(v(step))), v(step))

* ----------------------------------------------------------------------------
* Output held at the half steps
* ----------------------------------------------------------------------------
* outp is tied to vdda through 1 Ohm at the half steps, so that a switching cell
* cannot drag the shared output off. The tie is open at the whole steps.
bhold     outp      vdda  i = (v(outp) - v(vdda)) * held(v(step))

* A 10 MOhm shunt on every node and no direct retry before gmin stepping cut
* the iterations of a sample by about half. The shunt moves DNL and INL 0.01 LSB.
.option reltol=1e-4 rshunt=1e7 noopiter

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(outp) v(vddd) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
dc vstep 0 255 0.5

* The outp side's current is (V(vdda) - V(outp))/R, and R cancels in LSB.
let level = v(vdda) - v(outp)
wrdata static.dat level v(vddd) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
.endc

.end
