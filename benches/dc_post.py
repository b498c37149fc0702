"""Fits of the dc bench's sweeps: every trim code, then the held one."""

import os
import sys

from bazlc import fit, rawfile

VMAX = 0.8


def fit_sweep(path):
    plot = rawfile.read(path, ["v(drv)", "i(vmp)"])
    return fit.fit_cubic(plot["v(drv)"], plot["i(vmp)"], VMAX)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        rp = fit.rp_from_log(os.path.join(folder, "run.log"))
        for code in range(4):
            result = fit_sweep(os.path.join(folder, f"dc_t{code}.raw"))
            print(f"a2_a1_t{code} = {result.a2_a1:.6e}")
        held = fit_sweep(os.path.join(folder, "dc.raw"))
        v0 = fit.amplitude(held.a1, held.a3, rp)
    except (rawfile.RawFileError, fit.FitError, KeyError) as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1

    for name, value in (("a1", held.a1), ("a2", held.a2), ("a3", held.a3),
                        ("a2_a1", held.a2_a1), ("v0_pred_v", v0)):
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
