import json
import re
import sys
from pathlib import Path

CORNERS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95")
RESULTS = Path("results/sky130hd/fagus_seq/base")
ROUTE_METRICS = Path("logs/sky130hd/fagus_seq/base/5_2_route.json")
ROUTE_ERRORS = "detailedroute__route__drc_errors"
FIELDS = ("setup_ns", "hold_ns", "slew_violations", "capacitance_violations")
# check_setup prints nothing when every endpoint is constrained and no loop is found
SETUP_COMPLAINTS = re.compile(r"(?im)^(warning|error)\b.*|unconstrained|unclocked|combinational loop")


class FlowError(Exception):
    pass


def read_corner(text, corner):
    """{field: number} from one corner's timing log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "seq_sta":
            if words[1] == "corner":
                if words[2] != corner:
                    raise FlowError(f"the log of {corner} times {words[2]}")
                found["corner"] = words[2]
                continue
            if words[1] not in FIELDS or words[1] in found:
                raise FlowError(f"{corner}: unexpected line '{line}'")
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise FlowError(f"{corner}: '{words[2]}' is not a number") from None
    missing = [field for field in ("corner", *FIELDS) if field not in found]
    if missing:
        raise FlowError(f"{corner}: no {', '.join(missing)} in the timing log")
    if complaint := SETUP_COMPLAINTS.search(text):
        raise FlowError(f"{corner}: {complaint[0].strip()}")
    return found


def read_route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics: {error}") from None
    if ROUTE_ERRORS not in metrics:
        raise FlowError(f"route metrics: no {ROUTE_ERRORS}")
    return int(metrics[ROUTE_ERRORS])


def figures(run):
    """(name, value) pairs of a finished run folder, worst over the corners first."""
    run = Path(run)
    if not (run / "done").exists() or not (run / RESULTS / "6_final.v").exists():
        raise FlowError(f"{run} holds no finished flow")
    corners = {}
    for corner in CORNERS:
        try:
            text = (run / f"sta_{corner}.log").read_text()
        except OSError as error:
            raise FlowError(str(error)) from None
        corners[corner] = read_corner(text, corner)
    limits = sum(values["slew_violations"] + values["capacitance_violations"] for values in corners.values())
    pairs = [("setup_slack_ns", min(values["setup_ns"] for values in corners.values())),
             ("hold_slack_ns", min(values["hold_ns"] for values in corners.values())),
             ("route_violations", read_route_violations(run / ROUTE_METRICS)),
             ("limit_violations", int(limits))]
    for corner, values in corners.items():
        pairs += [(f"setup_slack_{corner.lower()}_ns", values["setup_ns"]),
                  (f"hold_slack_{corner.lower()}_ns", values["hold_ns"])]
    return pairs


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.seq_flow RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        pairs = figures(argv[1])
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in pairs:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
