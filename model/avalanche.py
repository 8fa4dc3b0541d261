"""The avalanche assembly's command benches: the one-point trim at 27 C, then the bench's own runs at that trim.

    python3 -m model.avalanche trim     the search, then M at -40, 27 and 85 C, before and after the trim
    python3 -m model.avalanche limit    the settled diode current with 150 and with 100 uA of primary mean
    python3 -m model.avalanche loop     the limit loop's margin at its highest gain, its settling at its lowest in action
    python3 -m model.avalanche eye      eye_2g5 in the avalanche assembly, 80 uApp of multiplied photocurrent
    python3 -m model.avalanche noise    noise_2g5 in the avalanche assembly
    python3 -m model.avalanche step     tia_step in the avalanche assembly

Every command trims first, as a production test would: a successive approximation of the five trim bits at 27 C on
the corner's process, supply and vfb, with the primary mean whose multiplied current is the 80 uApp input's mean.
M is the diode's current over its primary photocurrent, the converter's loop closed through apd_bias.
"""

import json
import sys
from pathlib import Path

import numpy as np

from measure import eye, runlog
from measure.band import time_to_stay
from measure.loop import margin
from measure.record import RecordError, fail, read
from model import spice

TARGET_M = 5.3
BITS = 5
MIDDLE = 16
ROOM = 27.0
TEMPS = (-40.0, 27.0, 85.0)
START_VPD = 12.9              # the operating point's start for vpd where the bias is not known yet
RESPONSIVITY = 51e-6          # primary amperes per volt of light
MEAN_2G5 = 48.89e-6           # the 80 uApp input's mean, in diode current
TRIM_PRIMARY = MEAN_2G5 / TARGET_M
LIMIT_PRIMARY = 150e-6
# the converter's floor, 8.07 V with no control current, leaves M at 1.12: above about 134 uA of primary the limit
# has nothing left to take, so its lowest gain in action, and a case that it can hold, is at 100 uA
REACH_PRIMARY = 100e-6
HIGH_GAIN_M = 6.4
LOW_PRIMARY = 5e-6            # light that the limit leaves alone up to M = 27
ENGAGE_TRIES = 10
ENGAGED = 0.97                # the limit is in action once it has taken 3 % off the top code's control current
STEP = 0.1                    # the settling case's step of primary mean, a share of REACH_PRIMARY
BAND = 0.02                   # settled: the diode current within 2 % of its final value
SETTLE_END = 60e-3            # the settling record's length, s
RIPPLE = 20e-3                # the converter's switching ripple before its output filter, V peak to peak

FIXTURE = """.include bench/{fixture}
vdd vdd 0 {{vdd}}
vlight light 0 dc {{imean/51e-6}} {wave}
xdut vdd 0 pd pdr rate apd trim0 trim1 trim2 trim3 trim4 apdctl outp outn vcan vcan viello_chain
"""

# the control current, from the converter's divider: what r1 brings to fb less what r2 takes
OP_FIGURES = """let m = i(v.xpd.vsense) / imean
let vapd = v(vpd)
let vin = v(pd)
let ictl = ((v(xconv.reg) - v(apdctl)) / 1meg - v(apdctl) / 110k) * 1e6
let idiode = i(v.xpd.vsense) * 1e6
echo "m{tag} = $&m"
echo "vapd{tag} = $&vapd"
echo "vin{tag} = $&vin"
echo "ictl_ua{tag} = $&ictl"
echo "idiode_ua{tag} = $&idiode"
"""


def sar(measure, target=TARGET_M, bits=BITS):
    """(code, {code: M}): each bit from the top kept while M stays at or under target, then the nearer of that
    code and the next one up. M rises with the code, which adds control current and so reverse bias."""
    seen = {}

    def gain(code):
        if code not in seen:
            seen[code] = measure(code)
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        if gain(code | 1 << bit) <= target:
            code |= 1 << bit
    if gain(code) < target and code + 1 < 1 << bits and abs(gain(code + 1) - target) < abs(gain(code) - target):
        code += 1
    return code, seen


def body(folder, name, control, fixture="apd_chain.spice", wave=""):
    """A deck's body in the run folder: the avalanche assembly, the light and the receiver, then the control, whose
    operating points go straight to gmin stepping (noopiter), as in the offset bench."""
    path = Path(folder) / f"{name}.body.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(FIXTURE.format(fixture=fixture, wave=wave) + ".control\nset num_threads=1\noption noopiter\n" + control + ".endc\n.end\n")
    return path


def operating_points(folder, name, code, imean, temps=None):
    """{tag: figures} from op runs of the closed assembly at each temperature (None: the corner's own)."""
    lines = ["* spice's default tolerance, as in the linear benches: at 1e-4 the closed loop's point was missed"
             " in slow, cold cases", "option reltol=1e-3"]
    tags = []
    for index, temp in enumerate(temps or [None]):
        tag = f"_{index}"
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        lines += ["op", OP_FIGURES.format(tag=tag)]
        tags.append(tag)
    path = body(folder, name, "\n".join(lines) + "\n")
    text = spice.deck(f"{name}: avalanche assembly at trim {code}, {imean * 1e6:.3f} uA primary", path,
                      params=[("trim", code), ("imean", imean), ("rate", 1), ("ripple", 0), ("vpd0", START_VPD)],
                      csparams=[("imean", imean)])
    log = spice.run(folder, name, text)
    names = ["m", "vapd", "vin", "ictl_ua", "idiode_ua"]
    found = runlog.figures(log, [f"{n}{tag}" for tag in tags for n in names])
    return [{n: found[f"{n}{tag}"] for n in names} for tag in tags]


def trim(folder):
    """(code, {code: M at 27 C}) of the one-point trim on this corner."""
    folder = Path(folder) / "trim"
    return sar(lambda code: operating_points(folder, f"code_{code}", code, TRIM_PRIMARY, [ROOM])[0]["m"])


def gain_at(folder, code):
    """M and its bias at the corner's own temperature with the trimmed code: the gain that the signal benches use."""
    return operating_points(Path(folder) / "gain", "corner", code, TRIM_PRIMARY)[0]


def cmd_trim(folder):
    code, seen = trim(folder)
    lines = [f"trim_code = {code}", f"m_trim_27c = {seen[code]:.4f}", f"trim_steps = {len(seen)}"]
    for label, chosen in (("", code), ("_untrimmed", MIDDLE)):
        points = operating_points(folder / "temps", f"temps{label or '_trimmed'}", chosen, TRIM_PRIMARY, TEMPS)
        for temp, point in zip(TEMPS, points):
            where = f"{'m' if temp < 0 else ''}{abs(temp):g}c"
            lines += [f"m{label}_{where} = {point['m']:.4f}", f"vapd{label}_{where} = {point['vapd']:.4f}",
                      f"ictl{label}_ua_{where} = {point['ictl_ua']:.4f}"]
        gains = [point["m"] for point in points]
        lines += [f"m{label}_min = {min(gains):.4f}", f"m{label}_max = {max(gains):.4f}"]
    return lines


def cmd_limit(folder):
    code, _ = trim(folder)
    lines = [f"trim_code = {code}"]
    for label, primary in (("", LIMIT_PRIMARY), ("_100", REACH_PRIMARY)):
        point = operating_points(folder / "limit", f"limit{label or '_150'}", code, primary)[0]
        lines += [f"idiode{label}_ua = {point['idiode_ua']:.3f}", f"m{label} = {point['m']:.4f}",
                  f"vapd{label} = {point['vapd']:.4f}", f"ictl{label}_ua = {point['ictl_ua']:.4f}"]
    return lines


LOOP_CONTROL = """* spice's default tolerance, as in the linear benches
option reltol=1e-3
op
{figures}
ac dec 20 0.1 1e6
let loop = i(vreturn)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata {record} loop_re loop_im
"""

# the link broken for AC: 1 GH closes it for the operating point, the chip's side is held at AC ground by 1 F
# through vreturn, which carries the chip's returned sink current, and 1 A of sink current is injected at fb
LOOP_BREAK = """xconv fb vpd converter ripple=0
lhold apdctl fb 1g
vreturn apdctl held 0
chold held 0 1
iinject fb 0 dc 0 ac 1
"""

SETTLE_CONTROL = """option reltol=1e-3
save i(v.xpd.vsense)
tran 20u {end:g} 0 20u
let idiode = i(v.xpd.vsense)
set wr_singlescale
set wr_vecnames
wrdata settle.txt idiode
"""


def cmd_loop(folder):
    """The phase margin at the highest gain: the top code, with the diode held at the limit at M = 6.4, or as
    near as the top code reaches; the settling at the lowest gain in action: the trimmed code, 100 uA of primary
    stepped by 10 %."""
    code, _ = trim(folder)
    top = (1 << BITS) - 1
    high = folder / "high_gain"
    # the top code's own gain under the limit, and the limit's current, at this corner first; then the primary
    # that holds the diode at the limit with M at 6.4, or at the top code's gain where that is lower (ss_hot),
    # raised 5 % at a time until the limit has taken some of the control current, so that the loop is in action
    free = operating_points(high, "top_gain", top, LOW_PRIMARY)[0]
    held = operating_points(high, "limit_point", top, LIMIT_PRIMARY / 3)[0]["idiode_ua"] * 1e-6
    primary = held / min(HIGH_GAIN_M, free["m"])
    path = body(high, "loop", LOOP_CONTROL.format(figures=OP_FIGURES.format(tag=""), record="loop.txt"),
                fixture="apd_assembly.spice")
    path.write_text(path.read_text().replace(".control\n", LOOP_BREAK + ".control\n", 1))
    for _ in range(ENGAGE_TRIES):
        text = spice.deck(f"limit loop at trim {top}, {primary * 1e6:.3f} uA primary", path,
                          params=[("trim", top), ("imean", primary), ("rate", 1), ("ripple", 0), ("vpd0", START_VPD)],
                          csparams=[("imean", primary)])
        log = spice.run(high, "loop", text, expect=["loop.txt"])
        point = runlog.figures(log, ["m", "vapd", "idiode_ua", "ictl_ua"])
        if point["ictl_ua"] <= ENGAGED * free["ictl_ua"]:
            break
        primary *= 1.05
    else:
        raise RecordError(f"the limit took nothing off the control current after {ENGAGE_TRIES} primaries")
    data = read(high / "loop.txt", ["frequency", "loop_re", "loop_im"])
    ugf, pm = margin(data[:, 0], data[:, 1] + 1j * data[:, 2])

    low = folder / "low_gain"
    t0 = 1e-3
    wave = (f"pwl(0 {REACH_PRIMARY / RESPONSIVITY:.6g} {t0:g} {REACH_PRIMARY / RESPONSIVITY:.6g} "
            f"{t0 + 1e-6:g} {REACH_PRIMARY * (1 + STEP) / RESPONSIVITY:.6g})")
    path = body(low, "settle", SETTLE_CONTROL.format(end=SETTLE_END), wave=wave)
    imean = REACH_PRIMARY * (1 + STEP)
    text = spice.deck(f"limit loop settling at trim {code}", path,
                      params=[("trim", code), ("imean", imean), ("rate", 1), ("ripple", 0), ("vpd0", START_VPD)])
    spice.run(low, "settle", text, expect=["settle.txt"])
    record = read(low / "settle.txt", ["time", "idiode"])
    time, current = record[:, 0], np.abs(record[:, 1])
    tail = current[time >= time[-1] * 0.9]
    final = float(tail.mean())
    if np.ptp(tail) > BAND * final / 2:
        raise RecordError(f"the diode current still moves by {np.ptp(tail) * 1e6:.3f} uA at the record's end")
    settle = time_to_stay(time, current, final, BAND * final, t0)
    if settle is None:
        raise RecordError("the diode current leaves its band at the record's end")
    lines = [f"trim_code = {code}", f"m_high_gain = {point['m']:.4f}", f"idiode_high_gain_ua = {point['idiode_ua']:.3f}",
             f"primary_high_gain_ua = {primary * 1e6:.3f}", f"held_ua = {held * 1e6:.3f}",
             f"pm_deg = {pm:.2f}", f"settle_ms = {settle * 1e3:.4f}", f"idiode_settled_ua = {final * 1e6:.3f}"]
    if ugf is not None:
        lines.insert(3, f"ugf_hz = {ugf:.4g}")
    return lines


def signal_bench(folder, deck, expect=(), rates=(None,)):
    """A signal deck of the avalanche assembly at the trimmed code, with its M at the corner's temperature, at each
    rate setting given (None: the deck sets its own); (code, point, [log])."""
    code, _ = trim(folder)
    point = gain_at(folder, code)
    # the deck's own title gives way to the run's
    title, rest = Path(spice.ROOT, "bench", f"{deck}.spice").read_text().split("\n", 1)
    logs = []
    for rate in rates:
        run = folder / (deck if rate is None else f"{deck}_rate_{rate}")
        run.mkdir(parents=True, exist_ok=True)
        path = run / f"{deck}.body.spice"
        path.write_text(rest)
        params = [("trim", code), ("mgain", point["m"]), ("ripple", RIPPLE), ("vpd0", point["vapd"])]
        params += [] if rate is None else [("rate", rate)]
        text = spice.deck(f"{title}; trim {code}, m {point['m']:.4f}" + ("" if rate is None else f", rate {rate}"),
                          path, params=params)
        logs.append(spice.run(run, deck, text, expect=expect))
    return code, point, logs



def cmd_eye(folder):
    code, point, _ = signal_bench(folder, "eye_apd_2g5", expect=["eye.txt"])
    stimulus = json.loads(Path(spice.ROOT, "build/stim/prbs7_2g5.json").read_text())
    data = read(folder / "eye_apd_2g5" / "eye.txt", ["time", "vdiff"])
    figures = eye.measure(data[:, 0], data[:, 1], stimulus)
    return [f"trim_code = {code}", f"m = {point['m']:.4f}", f"eye_height_mv = {figures['eye_height_mv']:.2f}",
            f"eye_width_ui = {figures['eye_width_ui']:.4f}", f"bit_errors = {figures['bit_errors']}"]


def cmd_figures(deck, names, rates=(None,)):
    """A deck's figures, each the greatest over the rate settings, with each setting's own."""
    def command(folder):
        code, point, logs = signal_bench(folder, deck, rates=rates)
        found = [runlog.figures(log, names) for log in logs]
        lines = [f"trim_code = {code}", f"m = {point['m']:.4f}"]
        lines += [f"{n} = {max(each[n] for each in found):.6g}" for n in names]
        if len(rates) > 1:
            lines += [f"{n}_rate_{rate} = {each[n]:.6g}" for rate, each in zip(rates, found) for n in names]
        return lines
    return command


COMMANDS = {"trim": cmd_trim, "limit": cmd_limit, "loop": cmd_loop, "eye": cmd_eye,
            "noise": cmd_figures("noise_apd_2g5", ["irn_ua"]),
            "step": cmd_figures("tia_step_apd", ["overshoot_pct", "ref_overshoot_pct"], rates=(0, 1))}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        fail(f"usage: python3 -m model.avalanche {'|'.join(COMMANDS)}")
    try:
        _, _, folder = spice.environment()
        lines = COMMANDS[argv[0]](folder)
    except RecordError as error:
        fail(str(error))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
