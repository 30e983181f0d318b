import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUN = os.path.join(ROOT, "build", "flow")
REPORTS = os.path.join(RUN, "reports", "sky130hd", "ctrl", "base")
LOGS = os.path.join(RUN, "logs", "sky130hd", "ctrl", "base")
RESULTS = os.path.join(RUN, "results", "sky130hd", "ctrl", "base")


class FlowError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise FlowError(f"{os.path.relpath(path, ROOT)} is missing: the flow did not end")
    return path


def read(path):
    with open(need(path)) as f:
        return f.read()


def worst_slack(text, path_type, corner):
    slacks = []
    for path in re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]:
        kind = re.search(r"^Path Type: (\w+)\s*$", path, re.M)
        where = re.search(r"^Corner: (\w+)\s*$", path, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", path, re.M)
        if not (kind and where and slack):
            raise FlowError("a path in the timing report lacks its type, corner or slack")
        if kind.group(1) == path_type and where.group(1) == corner:
            slacks.append(float(slack.group(1)))
    if not slacks:
        raise FlowError(f"the timing report has no {path_type} path at the {corner} corner")
    return min(slacks)


def drc_violations(report, log):
    markers = len(re.findall(r"^violation type: ", report, re.M))
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != markers:
        raise FlowError(f"the router's log ends at {counts[-1]} violations, its report lists {markers}")
    return markers


def main():
    try:
        need(os.path.join(RESULTS, "6_final.gds"))
        corners = read(os.path.join(REPORTS, "6_corners.rpt"))
        setup = worst_slack(corners, "max", "slow")
        hold = worst_slack(corners, "min", "fast")
        drc = drc_violations(read(os.path.join(REPORTS, "5_route_drc.rpt")),
                             read(os.path.join(LOGS, "5_2_route.log")))
    except FlowError as e:
        sys.exit(f"flow bench: {e}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_violations = {drc}")


if __name__ == "__main__":
    main()
