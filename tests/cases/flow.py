import json

from measure.flow import STAGE

SDC = """current_design sequencer
create_clock -name trig -period 27.2727 [get_ports {trig}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def write_build(folder, slacks, drc=0, antenna=0, sdc=SDC):
    """A flow's result folder with the three files that the flow bench reads."""
    (folder / "logs" / STAGE).mkdir(parents=True)
    (folder / "results" / STAGE).mkdir(parents=True)
    metrics = {
        "detailedroute__route__drc_errors__iter:0": 9,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }
    (folder / "logs" / STAGE / "5_2_route.json").write_text(json.dumps(metrics))
    (folder / "results" / STAGE / "6_final.sdc").write_text(sdc)
    lines = [f"{check} {corner} {value}" for (check, corner), value in slacks.items()]
    (folder / "timing.rpt").write_text("\n".join(lines) + "\n")
    return folder
