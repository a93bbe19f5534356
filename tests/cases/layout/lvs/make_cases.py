# ---------------------------------------------------------------- tests/cases/layout/lvs/make_cases.py
# Generates the LVS report cases match.lvsdb and mismatch.lvsdb
#
# One rppd with labelled ends, compared with a netlist of the right length and one of
# twice the length, by the kit's KLayout LVS:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r make_cases.py
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("oneres")
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "4u"})
top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans()))
metal1_pin, metal1_text = layout.layer(8, 2), layout.layer(8, 25)
for name, y in (("a", -0.28), ("b", 4.28)):
    top.shapes(metal1_pin).insert(pya.DBox(0.02, y - 0.1, 0.48, y + 0.1))
    top.shapes(metal1_text).insert(pya.DText(name, pya.DTrans(pya.DVector(0.25, y))))

with tempfile.TemporaryDirectory() as work:
    work = Path(work)
    top.flatten(-1, True)
    layout.write(str(work / "oneres.gds"))
    for case, length in (("match", "4u"), ("mismatch", "8u")):
        (work / f"{case}.cdl").write_text(f".SUBCKT oneres a b\nR1 a b sub! rppd w=0.5u l={length}\n.ENDS oneres\n")
        subprocess.run(["python3", str(KIT),
                        f"--layout={work / 'oneres.gds'}", f"--netlist={work / f'{case}.cdl'}",
                        "--topcell=oneres", f"--run_dir={work / case}", "--run_mode=deep"],
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        shutil.copy(work / case / "oneres.lvsdb", HERE / f"{case}.lvsdb")
        print(f"make_cases: wrote {HERE / f'{case}.lvsdb'}")
