* The comparator offset bench's search (included at the end of benches/comp_offset.sp, and by
* the tests in tests/test_comp_offset_measure.py on decks with known comparators). It needs the
* parameter vd (differential input, V), the vectors v(vdd) and v(y), and the bench's timing: a
* trial is a 2-cycle transient (1953.125 ns), y read at 1.43 us (end of the second P1).
* Figure: vos_comp_mv, the input at which y changes, from 9 halvings of -128 to +128 mV; printed
* only if y is low at -128 mV, high at +128 mV, and every trial was read.
* The search's state lives in the const plot (each transient makes a new current plot).
.control
set num_threads=1
setplot const
let lo = -0.128
let hi = 0.128
let bad = 0
let k = 0
let yl = -1
let yh = -1
let yk = -1
let vmid = 0
* ---- the ends: y low at -128 mV, high at +128 mV
alterparam vd=-0.128
reset
tran 0.1n 1953.125n 0 1n
let yl0 = -1
meas tran yl0 find v(y) at=1.43u
let const.yl = yl0 / v(vdd)[0]
alterparam vd=0.128
reset
tran 0.1n 1953.125n 0 1n
let yh0 = -1
meas tran yh0 find v(y) at=1.43u
let const.yh = yh0 / v(vdd)[0]
if (const.yl < -0.25) | (const.yh < -0.25)
  echo "ERROR: y could not be read at the ends of the search"
  let const.bad = const.bad + 1
else
  if (const.yl > 0.5) | (const.yh < 0.5)
    echo "ERROR: y is not low at -128 mV and high at +128 mV: offset out of range or no decision"
    let const.bad = const.bad + 1
  end
end
* ---- 9 halvings
while (const.k < 9) & (const.bad = 0)
  let const.vmid = (const.lo + const.hi) / 2
  alterparam vd=$&const.vmid
  reset
  tran 0.1n 1953.125n 0 1n
  let yk0 = -1
  meas tran yk0 find v(y) at=1.43u
  let const.yk = yk0 / v(vdd)[0]
  if const.yk < -0.25
    echo "ERROR: y could not be read in a trial of the search"
    let const.bad = const.bad + 1
  else
    if const.yk > 0.5
      let const.hi = const.vmid
    else
      let const.lo = const.vmid
    end
  end
  let const.k = const.k + 1
end
if const.bad = 0
  let vos_comp_mv = (const.lo + const.hi) / 2 * 1e3
  echo "vos_comp_mv = $&vos_comp_mv"
end
.endc
