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
.func block(s)   {floor((s + 0.75)/16)}
.func inner(s)   {floor(s + 0.75) - 16*block(s)}
.func walk(s)    {block(s) - 2*floor(block(s)/2) > 0.5 ? 15 - inner(s) : inner(s)}
.func bitof(x,k) {floor(x/2**k) - 2*floor(x/2**(k + 1))}
.func differ(a,b) {a + b - 2*a*b}
.func held(s)    {s - floor(s + 0.25) > 0.25 ? 1 : 0}

vstep     step      0        0
btherm0   therm0   0  v = {vddd} * (block(v(step)) > 0 ? 1 : 0)
btherm1   therm1   0  v = {vddd} * (block(v(step)) > 1 ? 1 : 0)
btherm2   therm2   0  v = {vddd} * (block(v(step)) > 2 ? 1 : 0)
btherm3   therm3   0  v = {vddd} * (block(v(step)) > 3 ? 1 : 0)
btherm4   therm4   0  v = {vddd} * (block(v(step)) > 4 ? 1 : 0)
btherm5   therm5   0  v = {vddd} * (block(v(step)) > 5 ? 1 : 0)
btherm6   therm6   0  v = {vddd} * (block(v(step)) > 6 ? 1 : 0)
btherm7   therm7   0  v = {vddd} * (block(v(step)) > 7 ? 1 : 0)
btherm8   therm8   0  v = {vddd} * (block(v(step)) > 8 ? 1 : 0)
btherm9   therm9   0  v = {vddd} * (block(v(step)) > 9 ? 1 : 0)
btherm10  therm10  0  v = {vddd} * (block(v(step)) > 10 ? 1 : 0)
btherm11  therm11  0  v = {vddd} * (block(v(step)) > 11 ? 1 : 0)
btherm12  therm12  0  v = {vddd} * (block(v(step)) > 12 ? 1 : 0)
btherm13  therm13  0  v = {vddd} * (block(v(step)) > 13 ? 1 : 0)
btherm14  therm14  0  v = {vddd} * (block(v(step)) > 14 ? 1 : 0)
bbin3     bin3      0  v = {vddd} * bitof(walk(v(step)), 3)
bbin2     bin2      0  v = {vddd} * differ(bitof(walk(v(step)), 3), bitof(walk(v(step)), 2))
bbin1     bin1      0  v = {vddd} * differ(bitof(walk(v(step)), 2), bitof(walk(v(step)), 1))
bbin0     bin0      0  v = {vddd} * differ(bitof(walk(v(step)), 1), bitof(walk(v(step)), 0))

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
