import os
import sys
from pathlib import Path

# The project's own package comes first, so that a patched copy of the project is the one that runs.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipnel import bootstrap, design, kit, ngspice  # noqa: E402


def main():
    if len(sys.argv) != 2:
        raise OSError("usage: bootstrap_post.py TABLE, the device table that the netlist was written from")
    table = Path(sys.argv[1])
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    values = ngspice.figures(log.read_text())
    low = ngspice.figure(values, "boot_low_v", log)
    boot_start = ngspice.figure(values, "boot_start_v", log)
    n1_start = ngspice.figure(values, "n1_start_v", log)
    corner = kit.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CAP"], {})
    prediction = bootstrap.predict(corner, table, vb0=boot_start, vn1=n1_start, folder=folder / "load")
    print(f"v1_predicted_v = {prediction.v1:.5f}")
    print(f"cppw_ff = {prediction.cppw * 1e15:.4f}")
    print(f"cload_ff = {prediction.cload * 1e15:.4f}")
    print(f"v1_error_pct = {bootstrap.error_pct(prediction.v1, low):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, bootstrap.BootstrapError, design.DesignError, kit.KitError,
            ngspice.SimulationError) as error:
        print(f"bootstrap_post: {error!r}", file=sys.stderr)
        sys.exit(1)
