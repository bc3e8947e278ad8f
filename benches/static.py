import os
import sys
from pathlib import Path

# The project's own package comes first, so that a patched copy of the project is the one that runs.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipnel import measure, ngspice, operating  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    _, printed = operating.held(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    for name in ("ivnn_out_vnn_na", "ivnn_out_gnd_na"):
        print(f"{name} = {printed[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, operating.OperatingError, measure.MeasureError, ngspice.SimulationError) as error:
        print(f"static: {error!r}", file=sys.stderr)
        sys.exit(1)
