error and monitor slicer threshold gain

.param cwire={0.15f*wire}
.param error_input=0 monitor_input=0
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
vdd vdd 0 {vdd}

* ctle output, 390 ohm a side (its 650 ohm loads and 1.9 kohm shunt) at its common mode,
* one for each slicer under test so that both searches run in the same transients
vcommon common 0 {vdd-0.2}
verrorp errorsourcep common {error_input/2}
verrorn errorsourcen common {-error_input/2}
rerrorp errorsourcep errorp {390*rscale}
rerrorn errorsourcen errorn {390*rscale}
vmonitorp monitorsourcep common {monitor_input/2}
vmonitorn monitorsourcen common {-monitor_input/2}
rmonitorp monitorsourcep monitorp {390*rscale}
rmonitorn monitorsourcen monitorn {390*rscale}

* both reference dacs on one code
vcode4 code4 0 {bit4*vdd}
vcode3 code3 0 {bit3*vdd}
vcode2 code2 0 {bit2*vdd}
vcode1 code1 0 {bit1*vdd}
vcode0 code0 0 {bit0*vdd}
xdlev code4 code3 code2 code1 code0 dlevp dlevn vdd 0 ref_dac low=0 high=0.15
xmlev code4 code3 code2 code1 code0 mlevp mlevn vdd 0 ref_dac low=-0.08 high=0.08

* 8 GHz clock from 50 ohm with 15 ps edges through two inverters
vclock clocksource 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
rclock clocksource clockin 50
nclockbup clockb clockin vdd vdd pmos_lvt l=21n nfin=8
nclockbdown clockb clockin 0 0 nmos_lvt l=21n nfin=6
nclockup clk clockb vdd vdd pmos_lvt l=21n nfin=16
nclockdown clk clockb 0 0 nmos_lvt l=21n nfin=12

* slicers with the refratio of each use
xerror errorp errorn dlevp dlevn clk qerror qerrorb vdd 0 slicer_ref
xmonitor monitorp monitorn mlevp mlevn clk qmonitor qmonitorb vdd 0 slicer_ref refratio=1.625

* demux latch inputs on each output
nloaderrorup loaderror qerror vdd vdd pmos_lvt l=21n nfin=2
nloaderrordown loaderror qerror 0 0 nmos_lvt l=21n nfin=2
nloadmonitorup loadmonitor qmonitor vdd vdd pmos_lvt l=21n nfin=2
nloadmonitordown loadmonitor qmonitor 0 0 nmos_lvt l=21n nfin=2

* the held bits start low, as the operating point does not converge with them halfway
.nodeset v(qerror)=0 v(qerrorb)={vdd} v(qmonitor)=0 v(qmonitorb)={vdd}

cwerrorp errorp 0 {cwire}
cwerrorn errorn 0 {cwire}
cwmonitorp monitorp 0 {cwire}
cwmonitorn monitorn 0 {cwire}
cwdlevp dlevp 0 {cwire}
cwdlevn dlevn 0 {cwire}
cwmlevp mlevp 0 {cwire}
cwmlevn mlevn 0 {cwire}
cwclk clk 0 {cwire}
cwclockb clockb 0 {cwire}
cwqerror qerror 0 {cwire}
cwqerrorb qerrorb 0 {cwire}
cwqmonitor qmonitor 0 {cwire}
cwqmonitorb qmonitorb 0 {cwire}
cwloaderror loaderror 0 {cwire}
cwloadmonitor loadmonitor 0 {cwire}

* Each code gets a bisection of both inputs over +-300 mV in 10 steps (0.59 mV). A step
* runs two decisions and reads the outputs just before the third clock edge, because the
* first decision from the operating point starts with the source nodes fully charged and
* gave thresholds 5% higher than the second. The records are cleared before each transient,
* so an aborted run leaves a record that the post script refuses.
.control
let steps = 10
let searches = 4
let total = steps * searches
let record_code = vector(total)
let record_dlev = vector(total)
let record_error_input = vector(total)
let record_error_output = vector(total)
let record_mlev = vector(total)
let record_monitor_input = vector(total)
let record_monitor_output = vector(total)
let record_supply = vector(total)
let record_finish = vector(total)
let row = 0
foreach code 0 8 16 31
  let value = $code
  let bit = floor(value / 16)
  alterparam bit4 = $&bit
  let bit = floor(value / 8) - 2 * floor(value / 16)
  alterparam bit3 = $&bit
  let bit = floor(value / 4) - 2 * floor(value / 8)
  alterparam bit2 = $&bit
  let bit = floor(value / 2) - 2 * floor(value / 4)
  alterparam bit1 = $&bit
  let bit = value - 2 * floor(value / 2)
  alterparam bit0 = $&bit
  let error_low = -0.3
  let error_high = 0.3
  let monitor_low = -0.3
  let monitor_high = 0.3
  let step = 0
  while step lt steps
    let error_middle = (error_low + error_high) / 2
    let monitor_middle = (monitor_low + monitor_high) / 2
    alterparam error_input = $&error_middle
    alterparam monitor_input = $&monitor_middle
    reset
    let reached = 0
    let rail = 0
    let error_sampled = -1
    let monitor_sampled = -1
    let dlev_level = 0
    let mlev_level = 0
    tran 1p 270p
    let last = length(time) - 1
    let reached = time[last]
    let rail = v(vdd)[last]
    let error_sampled = v(qerror)[last]
    let monitor_sampled = v(qmonitor)[last]
    let dlev_level = v(dlevp)[last] - v(dlevn)[last]
    let mlev_level = v(mlevp)[last] - v(mlevn)[last]
    if error_sampled gt rail / 2
      let error_high = error_middle
    else
      let error_low = error_middle
    end
    if monitor_sampled gt rail / 2
      let monitor_high = monitor_middle
    else
      let monitor_low = monitor_middle
    end
    let record_code[row] = value
    let record_dlev[row] = dlev_level
    let record_error_input[row] = error_middle
    let record_error_output[row] = error_sampled
    let record_mlev[row] = mlev_level
    let record_monitor_input[row] = monitor_middle
    let record_monitor_output[row] = monitor_sampled
    let record_supply[row] = rail
    let record_finish[row] = reached
    destroy all
    let row = row + 1
    let step = step + 1
  end
end
set wr_singlescale
set wr_vecnames
setplot new
let index = vector(total)
let code = const.record_code
let dlev = const.record_dlev
let error_input = const.record_error_input
let error_output = const.record_error_output
let mlev = const.record_mlev
let monitor_input = const.record_monitor_input
let monitor_output = const.record_monitor_output
let supply = const.record_supply
let finish = const.record_finish
wrdata thresholds.txt code dlev error_input error_output mlev monitor_input monitor_output supply finish
.endc

.end
