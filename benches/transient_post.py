import os
import sys
from pathlib import Path

# The project's own package comes first, so that a patched copy of the project is the one that runs.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipnel import measure, ngspice  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    raw = folder / "transient.raw"
    traces = measure.read(raw, measure.TRACES)
    failures = []

    switched = measure.switched(traces)
    print(f"switched = {int(switched)}")
    try:
        print(f"energy_pj = {measure.cycle_energy(traces) * 1e12:.4f}")
    except measure.MeasureError as error:
        failures.append(f"{raw}: energy: {error}")

    # signoff drops every figure of a run whose post exits non-zero. Delay measures that failed because OUT never
    # switched therefore leave the exit at 0, so that switched = 0 is judged, and delay_disagreement_ps stays
    # unprinted, which signoff reports as not measured.
    log = folder / "run.log"
    try:
        values = ngspice.figures(log.read_text())
        missing = [name for name in measure.DELAYS if name not in values]
        if missing and not switched:
            print(f"transient_post: {log}: no {', '.join(missing)}, as OUT did not switch", file=sys.stderr)
        else:
            measured = {name: ngspice.figure(values, name, log) for name in measure.DELAYS}
            detected = measure.bench_delays(traces)
            print(f"delay_disagreement_ps = {measure.disagreement(measured, detected) * 1e12:.3f}")
    except (OSError, ngspice.SimulationError) as error:
        failures.append(f"delays: {error}")
    except measure.MeasureError as error:
        failures.append(f"{raw}: delays: {error}")

    for failure in failures:
        print(f"transient_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, measure.MeasureError) as error:
        print(f"transient_post: {error!r}", file=sys.stderr)
        sys.exit(1)
