error and monitor slicer threshold gain

.param cwire={0.15f*wire}
.param error_input=0 monitor_input=0
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param common_level=0.5
.include benches/lane_clock.inc
.include circuits/ctle.sp
vdd vdd 0 {vdd}

* the ctle behind its termination and bias, whose output common mode the control section
* reads from the operating point and gives to the sources below
ireference vdd iref 20u
xbias iref nbias vdd 0 bias
xterm padp padn termp termn vdd 0 rx_term
xctle termp termn eqp eqn vdd 0 0 nbias vdd 0 ctle

* ctle output, 390 ohm a side (its 650 ohm loads and 1.9 kohm shunt) at its common mode,
* one for each slicer under test so that both searches run in the same transients
vcommon common 0 {common_level}
verrorp errorsourcep common {error_input/2}
verrorn errorsourcen common {-error_input/2}
rerrorp errorsourcep errorp {390*rscale}
rerrorn errorsourcen errorn {390*rscale}
vmonitorp monitorsourcep common {monitor_input/2}
vmonitorn monitorsourcen common {-monitor_input/2}
rmonitorp monitorsourcep monitorp {390*rscale}
rmonitorn monitorsourcen monitorn {390*rscale}

* both reference dacs on one code, each at its own output common mode, with every bit
* behind 1 kohm and its net's wire, as from a logic output
vcode4 codesource4 0 {bit4*vdd}
vcode3 codesource3 0 {bit3*vdd}
vcode2 codesource2 0 {bit2*vdd}
vcode1 codesource1 0 {bit1*vdd}
vcode0 codesource0 0 {bit0*vdd}
rcode4 codesource4 code4 1k
rcode3 codesource3 code3 1k
rcode2 codesource2 code2 1k
rcode1 codesource1 code1 1k
rcode0 codesource0 code0 1k
xdlev code4 code3 code2 code1 code0 dlevp dlevn vdd 0 ref_dac low=0 high=0.15
xmlev code4 code3 code2 code1 code0 mlevp mlevn vdd 0 ref_dac low=-0.08 high=0.08

* The clk180 slicers sample a constant one from their own copy of the ctle output. On the error
* input they evaluated a balanced input while clk180 was high in the operating point, and their
* kickback at the clk0 edge followed the search's own steps.
voddp oddsourcep common 0.01
voddn oddsourcen common -0.01
roddp oddsourcep oddp {390*rscale}
roddn oddsourcen oddn {390*rscale}

* clk0 of the lane through clk_cmos, carrying the even data slicer beside the error slicer,
* and the monitor clock through its own clk_cmos, as in the lane
xclock oddp oddn common clk clkb vdd 0 lane_clock delay=0
xdata errorp errorn clk data datab vdd 0 slicer
xmonitor_source monitorclockp monitorclockn vdd interpolator_source delay=0
xmonitor_clock monitorclockp monitorclockn clkm clkmb vdd 0 clk_cmos

* slicers with the refratio of each use
xerror errorp errorn dlevp dlevn clk qerror qerrorb vdd 0 slicer_ref
xmonitor monitorp monitorn mlevp mlevn clkm qmonitor qmonitorb vdd 0 slicer_ref refratio=2.5

* demux latch inputs on each output
nloaderrorup loaderror qerror vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nloaderrordown loaderror qerror 0 0 nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nloadmonitorup loadmonitor qmonitor vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nloadmonitordown loadmonitor qmonitor 0 0 nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* The held bits start low, as the operating point does not converge with them halfway. clk180
* is high at the operating point, so its strongarms are given a side as well. Every operating
* point of this deck needs gmin stepping, which drops a .nodeset, so the latches settled halfway
* (0.34 V on both outputs of the clk180 error slicer) and the search's second point failed. .ic
* holds each side while the point is solved and releases it at time 0.
.ic v(qerror)=0 v(qerrorb)={vdd} v(qmonitor)=0 v(qmonitorb)={vdd} v(data)=0 v(datab)={vdd}
+ v(xclock.xload180.data)=0 v(xclock.xload180.datab)={vdd} v(xclock.xload180.error)=0 v(xclock.xload180.errorb)={vdd}
+ v(xclock.xload180.xdata.outp)=0 v(xclock.xload180.xdata.outn)={vdd} v(xclock.xload180.xerror.outp)=0 v(xclock.xload180.xerror.outn)={vdd}

cwerrorp errorp 0 {cwire}
cwerrorn errorn 0 {cwire}
cwoddp oddp 0 {cwire}
cwoddn oddn 0 {cwire}
cwmonitorp monitorp 0 {cwire}
cwmonitorn monitorn 0 {cwire}
cwdlevp dlevp 0 {cwire}
cwdlevn dlevn 0 {cwire}
cwmlevp mlevp 0 {cwire}
cwmlevn mlevn 0 {cwire}
cwclkm clkm 0 {cwire}
cwclkmb clkmb 0 {cwire}
cwmonitorclockp monitorclockp 0 {cwire}
cwmonitorclockn monitorclockn 0 {cwire}
cwdata data 0 {cwire}
cwdatab datab 0 {cwire}
cwcode4 code4 0 {cwire}
cwcode3 code3 0 {cwire}
cwcode2 code2 0 {cwire}
cwcode1 code1 0 {cwire}
cwcode0 code0 0 {cwire}
cwiref iref 0 {cwire}
cwnbias nbias 0 {cwire}
cwtermp termp 0 {cwire}
cwtermn termn 0 {cwire}
cweqp eqp 0 {cwire}
cweqn eqn 0 {cwire}
cwqerror qerror 0 {cwire}
cwqerrorb qerrorb 0 {cwire}
cwqmonitor qmonitor 0 {cwire}
cwqmonitorb qmonitorb 0 {cwire}
cwloaderror loaderror 0 {cwire}
cwloadmonitor loadmonitor 0 {cwire}

* Each code gets a bisection of both inputs over +-300 mV in 10 steps (0.59 mV). A step
* runs two decisions, because the first decision from the operating point starts with the
* source nodes fully charged and gave thresholds 5% higher than the second. Each output is
* read, with its DAC's output, at the last point before its clock's third rising edge
* crosses half the supply, after its set-reset latch has had the whole low phase to settle.
* An input within a few uV of the threshold still leaves q halfway at ss, where the latch's
* 1-fin keepers barely regenerate, so such a step is run once more with its input moved up
* by an eighth of the resolution (73 uV). The records are cleared before each transient, so
* an aborted run leaves a record that the post script refuses.
.control
let steps = 10
let searches = 4
let total = steps * searches
let move = 0.6 / 2^steps / 8
let record_code = vector(total)
let record_dlev = vector(total)
let record_error_input = vector(total)
let record_error_output = vector(total)
let record_error_time = vector(total)
let record_mlev = vector(total)
let record_monitor_input = vector(total)
let record_monitor_output = vector(total)
let record_monitor_time = vector(total)
let record_supply = vector(total)
let record_finish = vector(total)
let record_common = vector(total)
* the ctle output's common mode at this corner
op
let level = (v(eqp) + v(eqn)) / 2
alterparam common_level = $&level
destroy all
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
    let attempt = 0
    let again = 1
    while again gt 0
      alterparam error_input = $&error_middle
      alterparam monitor_input = $&monitor_middle
      reset
      let reached = 0
      let rail = 0
      let error_sampled = -1
      let monitor_sampled = -1
      let error_instant = -1
      let monitor_instant = -1
      let dlev_level = 0
      let mlev_level = 0
      tran 1p 360p 0 1p
      let last = length(time) - 1
      let reached = time[last]
      let rail = v(vdd)[last]
      let half = rail / 2
      let error_rising = (v(clk) gt half)[1,last] - (v(clk) gt half)[0,last-1]
      let monitor_rising = (v(clkm) gt half)[1,last] - (v(clkm) gt half)[0,last-1]
      let error_edges = 0
      let monitor_edges = 0
      let point = 0
      while point lt last
        if error_rising[point] gt 0
          let error_edges = error_edges + 1
          if error_edges eq 3
            let error_sampled = v(qerror)[point]
            let error_instant = time[point]
            let dlev_level = v(dlevp)[point] - v(dlevn)[point]
          end
        end
        if monitor_rising[point] gt 0
          let monitor_edges = monitor_edges + 1
          if monitor_edges eq 3
            let monitor_sampled = v(qmonitor)[point]
            let monitor_instant = time[point]
            let mlev_level = v(mlevp)[point] - v(mlevn)[point]
          end
        end
        let point = point + 1
      end
      let again = 0
      if attempt eq 0
        if error_sampled gt 0.2 * rail
          if error_sampled lt 0.8 * rail
            let error_middle = error_middle + move
            let again = 1
          end
        end
        if monitor_sampled gt 0.2 * rail
          if monitor_sampled lt 0.8 * rail
            let monitor_middle = monitor_middle + move
            let again = 1
          end
        end
      end
      let attempt = attempt + 1
      if again gt 0
        destroy all
      end
    end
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
    let record_error_time[row] = error_instant
    let record_mlev[row] = mlev_level
    let record_monitor_input[row] = monitor_middle
    let record_monitor_output[row] = monitor_sampled
    let record_monitor_time[row] = monitor_instant
    let record_supply[row] = rail
    let record_finish[row] = reached
    let record_common[row] = v(common)[last]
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
let error_time = const.record_error_time
let mlev = const.record_mlev
let monitor_input = const.record_monitor_input
let monitor_output = const.record_monitor_output
let monitor_time = const.record_monitor_time
let supply = const.record_supply
let finish = const.record_finish
let common = const.record_common
wrdata thresholds.txt code dlev error_input error_output error_time mlev monitor_input monitor_output monitor_time supply finish common
.endc

.end
