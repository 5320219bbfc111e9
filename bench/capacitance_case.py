# Pin capacitance sensitivity case

import json
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osocvgen import config, kit  # noqa: E402

DECK = """* capacitance case: clkinv_8 into mux2i_2 A0 and into ideal capacitors
.include "{models}"
.include "{driver}"
.include "{load}"
.temp {temp}
.options method=gear reltol=1e-4 trtol=0.15
vvdd vpwr 0 {vdd}
vgnd vgnd 0 0
vin a 0 pwl(0 0 20p 0 53p {vdd} 1n {vdd} 1.033n 0)
xpin a vgnd vgnd vpwr vpwr npin sky130_fd_sc_hd__clkinv_8
xmux npin vgnd vgnd vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__mux2i_2
xcap a vgnd vgnd vpwr vpwr ncap sky130_fd_sc_hd__clkinv_8
cwritten ncap 0 {written}f
xhigh a vgnd vgnd vpwr vpwr nhigh sky130_fd_sc_hd__clkinv_8
chigh nhigh 0 {high}f
xnone a vgnd vgnd vpwr vpwr nnone sky130_fd_sc_hd__clkinv_8
.control
tran 0.5p 2n
meas tran pin trig v(a) val={half} rise=1 targ v(npin) val={half} fall=1
meas tran written trig v(a) val={half} rise=1 targ v(ncap) val={half} fall=1
meas tran high trig v(a) val={half} rise=1 targ v(nhigh) val={half} fall=1
meas tran none trig v(a) val={half} rise=1 targ v(nnone) val={half} fall=1
echo "OSOC pin=$&pin written=$&written high=$&high none=$&none"
.endc
.end
"""


def main():
    settings = config.load()
    corner = settings["corners"][0]
    cells = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2"]
    prepared = kit.prepare(corner, cells)
    nominal = json.loads((ROOT / "build/nominal/tt/sky130_fd_sc_hd__mux2i_2.json").read_text())
    written = nominal["capacitance"]["A0"]["capacitance"] * 1e3
    print(f"capacitance case: mux2i_2 A0 written as {written:.3f} fF")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "case.sp"
        deck.write_text(DECK.format(models=kit.models_for(prepared, cells), driver=prepared["netlists"][cells[0]],
                                    load=prepared["netlists"][cells[1]], temp=corner.temp, vdd=corner.vdd,
                                    half=corner.vdd / 2, written=written, high=written * 1.25))
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        out = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    line = next((l for l in out.stdout.splitlines() if l.startswith("OSOC")), None)
    if out.returncode or line is None or "=" not in line:
        print(out.stdout[-2000:], out.stderr[-2000:])
        return 1
    values = {k: float(v) * 1e12 for k, v in (item.split("=") for item in line.split()[1:])}
    print("| load on the driver | driver delay (ps) |")
    print("|---|---|")
    print(f"| none | {values['none']:.2f} |")
    print(f"| mux2i_2 A0 pin | {values['pin']:.2f} |")
    print(f"| ideal {written:.3f} fF | {values['written']:.2f} |")
    print(f"| ideal {written * 1.25:.3f} fF (25 % high) | {values['high']:.2f} |")
    print(f"a 25 % capacitance error moves the driver delay by "
          f"{(values['high'] / values['written'] - 1) * 100:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
