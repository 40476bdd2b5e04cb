"""Write the flow report cases in the formats of sta, OpenROAD and KLayout."""

from pathlib import Path

NOTE = "written by tests/cases/make_flow_cases.py"

TIMING = """\
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
Startpoint: ph[3] (input port clocked by clk)
Endpoint: phase_error$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
                                  {setup:.4f}   slack (MET)
slack setup {setup:.4f}
slack hold {hold:.4f}
"""

ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 6 violations.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 1348 um.
"""

ROUTE_REPORT = """\
violation type: Metal Spacing
	srcs: net:VSS net:code[1]
	bbox = (42.8600, 19.2050) - (42.8800, 19.2300) on Layer met3
violation type: Metal Spacing
	srcs: net:VSS net:q[2]
	bbox = (42.8600, 24.6450) - (42.8800, 24.6700) on Layer met3
"""

ANTENNA = """\
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

ITEM = """\
  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>assembler</cell>
   <visited>false</visited>
   <multiplicity>{multiplicity}</multiplicity>
   <values>
    <value>edge-pair: (10.2,4.1;10.2,4.6)|(10.3,4.6;10.3,4.1)</value>
   </values>
  </item>
"""

DRC = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <!-- {note} -->
 <top-cell>assembler</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
 </categories>
 <items>
{items} </items>
</report-database>
"""


def main():
    folder = Path(__file__).parent / "flow"
    folder.mkdir(exist_ok=True)
    cases = {
        "timing_slow.log": TIMING.format(setup=4.4975, hold=0.4487),
        "timing_fast.log": TIMING.format(setup=5.3775, hold=0.1135),
        "timing_failing.log": TIMING.format(setup=-0.25, hold=-0.031),
        "timing_garbled.log": TIMING.format(setup=4.4975, hold=0.4487).replace("slack hold 0.4487", "slack hold 0.44.87"),
        "timing_no_hold.log": TIMING.format(setup=4.4975, hold=0.4487).replace("slack hold 0.4487\n", ""),
        "route_clean.log": ROUTE.format(last=0),
        "route_two.log": ROUTE.format(last=2),
        "route_unfinished.log": ROUTE.format(last=2).split("[INFO DRT-0198]")[0],
        "route_two.rpt": ROUTE_REPORT,
        "antenna_clean.log": ANTENNA.format(nets=0, pins=0),
        "antenna_three.log": ANTENNA.format(nets=2, pins=3),
        "drc_clean.lyrdb": DRC.format(note=NOTE, items=""),
        "drc_three.lyrdb": DRC.format(note=NOTE, items=ITEM.format(rule="m1.2", multiplicity=1)
                                      + ITEM.format(rule="m1.2", multiplicity=2)),
        "drc_garbled.lyrdb": DRC.format(note=NOTE, items=ITEM.format(rule="m1.2", multiplicity=1))[:400],
    }
    for name, text in cases.items():
        if not name.endswith(".lyrdb"):
            text = f"# {NOTE}\n{text}"
        print(f"writing flow/{name}")
        (folder / name).write_text(text)


if __name__ == "__main__":
    main()
