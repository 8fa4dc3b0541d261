"""model_check: the model's vertical eye at the last CTLE stage against the transistors' transient eye, same run.

Both take the 80 uApp PRBS7 light at 2.5 Gb/s: the model from the front end's AC run at that input's
mean photocurrent, the transistors from a noiseless transient of the whole receiver.
"""

import json
import sys
from pathlib import Path

from measure import eye
from measure.record import RecordError, fail, read
from model import frontend, link, spice
from model.sensitivity import block_runs

STIMULUS = Path(spice.ROOT, "build/stim/prbs7_2g5.json")


def main():
    try:
        _, _, folder = spice.environment()
        stimulus = json.loads(STIMULUS.read_text())
        rate, ipp = stimulus["rate"], stimulus["ipp"]
        front = block_runs(folder / "model", rate, 1, stimulus["imean"])
        model_eye = frontend.analyse(front)["eye_v_per_a"] * ipp
        text = spice.deck("receiver at 2.5 Gb/s, 80 uApp PRBS7 light, last CTLE stage", "bench/ctle_eye.spice")
        spice.run(folder / "transistors", "tran", text, expect=["ctle_eye.txt"])
        data = read(folder / "transistors" / "ctle_eye.txt", ["time", "vdiff"])
        transistor_eye = eye.measure(data[:, 0], data[:, 1], stimulus)["eye_height_mv"] * 1e-3
    except (OSError, ValueError, KeyError) as error:
        fail(f"{STIMULUS}: {error}")
    except (RecordError, link.ModelError) as error:
        fail(str(error))
    if transistor_eye <= 0:
        fail(f"the transistors' eye at the last CTLE stage is closed ({transistor_eye * 1e3:.2f} mV)")
    print(f"model_eye_mv = {model_eye * 1e3:.3f}")
    print(f"transistor_eye_mv = {transistor_eye * 1e3:.3f}")
    print(f"eye_error_pct = {abs(model_eye - transistor_eye) / transistor_eye * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
