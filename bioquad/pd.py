"""pd bench: power-down current, tmout in power-down and the wake from either rail, at the corner's best code."""

from . import measure
from .search import bisected
from .simulate import ROOT, Corner, command, fixture, report, run

FIGURES = ["pd_current_na", "tmout_pd_mv", "bias_ua", "bias_settle_low_us", "bias_settle_high_us", "wake_low_us",
           "wake_high_us", "bias_settle_us", "wake_us"]
SOURCES = "vsp sp 0 dc {vicm}\nvsn sn 0 dc {vicm}"
TEST = "pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)"
PD = "pwl(0 {vdd} {t_edge} {vdd} {t_edge+1n} 0)"

CONTROL = """save i(vdd) i(vcopy) v(tmout) v(outp) v(outn)
let stop = t_edge + t_window
let settled_from = stop - t_window/6
let settled_mid = stop - t_window/12

* EACH START
* The first run starts at vss and the second at vdd. Each run starts from the operating point with
* pd and test high, so tmout starts where any floating node of the comparator would have drifted
* to, and the supply current after test falls is the settled leakage. Had that operating point
* failed, the run would start from a transient one, whose decay could only raise both figures.
* A run's vectors are gone once the next has run, so its figures are kept as variables, and each
* measure has a name of its own run, since a failed measure keeps an old value.
foreach high 0 1
  alter vrailhigh dc = $high
  tran $&t_step $&stop 0 $&t_step
  if $high eq 0
    meas tran tmout_peak max v(tmout) from=0 to=$&t_release
    meas tran supply_pd avg i(vdd) from=$&t_supply to=$&t_force
    let pd_current_na = -supply_pd*1e9
    * rounded to 1 uV, below which tmout is solver noise
    let tmout_pd_mv = floor(tmout_peak*1e6 + 0.5)/1e3
    print pd_current_na tmout_pd_mv
  end

  * Each output single-ended within 0.1% of its settled value, the mean of the window's last
  * sixth, and the bias copy within 2% of its own. An output whose two halves of that stretch
  * differ by more than 0.01%, or that settles more than 100 mV from vcm, has not woken, so its
  * level is moved out of reach and the measure fails.
  let since_us = (time - t_edge)*1e6
  meas tran bias_live$high avg i(vcopy) from=$&settled_from to=$&stop
  let bias_error = abs(i(vcopy) - bias_live$high)/abs(bias_live$high)
  let level = 0.02
  if bias_error[length(bias_error) - 1] >= 0.02
    let level = -1
  end
  meas tran settle$high find since_us when bias_error=$&level cross=last from=$&t_edge
  foreach side p n
    meas tran early_$side$high avg v(out$side) from=$&settled_from to=$&settled_mid
    meas tran late_$side$high avg v(out$side) from=$&settled_mid to=$&stop
    let final = (early_$side$high + late_$side$high)/2
    let error = abs(v(out$side) - final)/final
    let level = 0.001
    if (abs(late_$side$high - early_$side$high)/final > 1e-4) | (abs(final - target_cm) > 0.1)
      let level = -1
    end
    meas tran wake_$side$high find since_us when error=$&level cross=last from=$&t_edge
  end
  if $high eq 0
    let bias_ua = -bias_live0*1e6
    print bias_ua
  end
  let settle = settle$high
  let wake = (wake_p$high + wake_n$high + abs(wake_p$high - wake_n$high))/2
  set settle$high = "$&settle"
  set wake$high = "$&wake"
end

* FIGURES
* each start, then the worse of the two
let bias_settle_low_us = $settle0
let bias_settle_high_us = $settle1
let wake_low_us = $wake0
let wake_high_us = $wake1
let bias_settle_us = (bias_settle_low_us + bias_settle_high_us + abs(bias_settle_low_us - bias_settle_high_us))/2
let wake_us = (wake_low_us + wake_high_us + abs(wake_low_us - wake_high_us))/2
print bias_settle_low_us bias_settle_high_us wake_low_us wake_high_us bias_settle_us wake_us
"""


def main():
    corner = Corner.from_environment()
    code, _ = bisected(corner)
    body = fixture(corner, SOURCES, test=TEST, pd=PD) + f'.param code={code}\n.include "{ROOT / "benches" / "pd.spice"}"\n'
    log = run(corner, "pd", body, CONTROL)
    report({"code": code, **measure.read_printed(log, FIGURES)})


if __name__ == "__main__":
    command("pd", main)
