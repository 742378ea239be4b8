#!/usr/bin/env python3
"""Copy the model bench's fitted block parameters at each corner into the logic bench's cases."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic_sim  # noqa: E402

CORNERS = ("typical", "slow", "fast")


def fitted_text(params, corner, commit):
    """A parameter file with a header that names its generator and the run it comes from."""
    lines = [f"# Block parameters fitted by the model bench at the {corner} corner (schematic), written by",
             f"# tools/fitted_params.py from that bench's run at {commit}. Run make fitted-params to write it again."]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run's spec folder, which holds model/CORNER/model.params")
    parser.add_argument("--commit", required=True, help="commit that the run simulated")
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases"), help="folder of the logic bench's cases")
    options = parser.parse_args(arguments)
    for corner in CORNERS:
        source = Path(options.spec) / "model" / corner / "model.params"
        try:
            params = logic_sim.read_params(source)
        except logic_sim.LogicSimError as error:
            print(f"{corner}: {error}")
            return 1
        target = Path(options.out) / f"model_fitted_{corner}.txt"
        target.write_text(fitted_text(params, corner, options.commit))
        print(f"wrote {target} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
