integrator dc gain and readout buffer error against out_fast

.param vdd=3.0 dvdd=1.08
.param offset=0.6

.include ../ip/bias.sp
.include ../ip/integrator.sp

vavdd avdd 0 {vdd}

xbias avdd 0 vref_filtered ib_int ib_cmp ib_gm ib_flat bias

* injection for the gain runs
vinject vref vref_filtered dc 0 ac 1

xint avdd 0 in out_fast out vref rst_h rst_hb ib_int integrator

* reset open
vrst_h rst_h_source 0 0
vrst_hb rst_hb_source 0 {vdd}
rrst_h rst_h_source rst_h 1k
rrst_hb rst_hb_source rst_hb 1k

* sensor at zero current, and the readout line
csensor in 0 1p
creadout out 0 50f

* the dc path for in is a noiseless inductor from out_fast, with a source that puts
* out_fast that far below in. it is open at the gain frequency.
ldc out_fast dc_path 1e12
vdc_offset in dc_path {offset}

* ops start with gmin stepping, which stalls less often on this circuit than a plain newton
.option noopiter

* dc levels read inside the ac runs. each probe multiplies a node by vlevel, which
* is 0 at dc and 1 in ac, so its ac value is the node's operating point, and each
* point needs one operating point instead of two.
vlevel level 0 dc 0 ac 1
bout_fast_level out_fast_level 0 v = v(out_fast)*v(level)
bout_level out_level 0 v = v(out)*v(level)
bin_level in_level 0 v = v(in)*v(level)
bvref_level vref_level 0 v = v(vref)*v(level)
bavdd_level avdd_level 0 v = v(avdd)*v(level)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* input level and supply at the deck's offset
ac lin 1 10 10
let in_v = real(v(in_level))
set in_start = "$&in_v"
let supply_v = real(v(avdd_level))
set supply = "$&supply_v"

* out_fast from 0.2 V in 20 mV steps, until the loop lets in move 10 mV from its
* level in mid-range (the top of the range). the sweep vectors live in the
* constants plot, because every ac run makes a plot of its own.
setplot const
let step = 0.02
let points = floor(($supply - 0.2)/step) + 1
let middle = floor(($in_start - 0.6 - 0.2)/step)
let out_fast_sweep = vector(points)
let gain_sweep = vector(points)
let error_sweep = vector(points)
let in_sweep = vector(points)
let shift_sweep = vector(points)
let in_middle = 0
let shift = 0
let slip = 0
let attempt = 0
let target = 0
let side = 0
let retries = 0
let index = 0
while const.index < const.points
  let const.shift = $in_start - 0.2 - const.index*const.step
  alter vdc_offset dc = $&const.shift
  ac lin 1 10 10

  * an operating point that ngspice fell back to a transient for leaves in - out_fast
  * off the source, because the inductor cannot settle. such a point is run again
  * 1 mV and then 2 mV to either side, at most four times.
  let const.slip = abs(real(v(in_level) - v(out_fast_level)) - const.shift)
  let const.attempt = 0
  let const.target = const.shift
  while const.slip > 1e-3 and const.attempt < 4
    let const.side = const.attempt - 2*floor(const.attempt/2)
    let const.shift = const.target + (floor(const.attempt/2) + 1)*1e-3*(1 - 2*const.side)
    alter vdc_offset dc = $&const.shift
    ac lin 1 10 10
    let const.slip = abs(real(v(in_level) - v(out_fast_level)) - const.shift)
    let const.attempt = const.attempt + 1
    let const.retries = const.retries + 1
  end


  let const.gain_sweep[const.index] = db(vm(out_fast)/mag(v(vref) - v(in)))
  let const.out_fast_sweep[const.index] = real(v(out_fast_level))
  let const.error_sweep[const.index] = real(v(out_level) - v(out_fast_level))
  let const.in_sweep[const.index] = real(v(in_level))
  let const.shift_sweep[const.index] = const.shift
  if const.index = const.middle
    let vref_v = real(v(vref_level))
    let in_middle_v = real(v(in_level))
    print vref_v in_middle_v
    let const.in_middle = in_middle_v
  end
  let const.index = const.index + 1
  let moved = abs(real(v(in_level)) - const.in_middle)
  if const.index > const.middle and moved > 0.01 and const.slip <= 1e-3
    break
  end
end
let sweep_retries = const.retries
print sweep_retries

setplot new
let out_fast = const.out_fast_sweep[0,const.index-1]
let gain_db = const.gain_sweep[0,const.index-1]
let error_v = const.error_sweep[0,const.index-1]
let in_v = const.in_sweep[0,const.index-1]
let shift_v = const.shift_sweep[0,const.index-1]
setscale out_fast
wrdata headroom.txt gain_db error_v in_v shift_v
.endc

.end
