* static.sp  --  DC transfer with the LO held high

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
* A DC sweep starts each point from the last one's solution. The codes are
* walked so that each step switches exactly one cell: the binary bits follow a
* Gray code, reversed in every other block of 16, which costs far fewer Newton
* iterations than binary counting. The post script reads the code back from the
* bits. The sweep runs in half steps, and each half step already carries the
* next code. The offsets keep floor() off the sweep's rounding.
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

* At each half step a bit that changes stops a quarter of the way short of
* its new level, and it reaches that level at the whole step, where every bit
* is at 0 or vddd and the level is read. A bit stepped in full flips the
* driver's bit inverter with one of its devices fully off at once, and the
* kit's PSP has no voltage limiting: at slow_cold the Newton iterates went NaN
* at most turn-offs of the 2, 4 and 8-unit cells, at fast_cold at some
* turn-ons, and each fell back to gmin stepping from zero. A quarter short,
* both devices still conduct and the chain still flips. The level was found
* by trial: 0.4 of vddd on falling bits alone still failed in one sample.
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
* At each half step the new code is solved with outp tied to vdda through
* 1 Ohm, and that solution starts the whole step, where the tie carries exactly
* no current and the level is read. A cell that switches then cannot drag the
* shared output off in Newton's first iterations, and most points that used
* to fall back to gmin stepping now converge directly. That fallback restarts
* the whole circuit from zero and costs ten to twenty ordinary steps.
bhold     outp      vdda  i = (v(outp) - v(vdda)) * held(v(step))

* The kit's PSP model has no voltage limiting, so a step that flips a driver
* can send its nodes far off in the first Newton iterations, and ngspice then
* falls back to gmin stepping. A 10 MOhm shunt from every node and skipping the
* direct first try of each fallback cut a sample's iterations by about half.
* The shunt moves DNL and INL by about 0.01 LSB (nominal runs at four corners).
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
