# Device decks for the model copy tests

from pathlib import Path

from jinja2 import FileSystemLoader

from osocvgen import logic, pool

CASES = Path(__file__).resolve().parent / "cases"


def device_job(device, bins, width, length, models_line, includes, corner, label, seed=None):
    """Drain current at four biases and gate charge over a ramp, for one device size (and seed)."""
    vdd = corner.vdd
    pmos = "pfet" in device
    source = vdd if pmos else 0.0
    sign = -1.0 if pmos else 1.0
    biases = [("sat", vdd, vdd), ("lin", vdd, 0.1), ("mid", vdd / 2, vdd / 2), ("weak", vdd / 4, vdd)]
    points = [{"label": name, "vgs": vgs, "vds": vds, "gate": source + sign * vgs, "drain": source + sign * vds}
              for name, vgs, vds in biases]
    ramp = [0.0, 0.0, 10e-12, 0.0, 110e-12, sign * vdd, 1e-9, sign * vdd]
    env = logic.deck_env().overlay(loader=FileSystemLoader(str(CASES)))
    deck = env.get_template("device_bin.sp.j2").render(
        device=device, bins=" ".join(bins), width=f"{width * 1e6:g}", length=f"{length * 1e6:g}",
        models=models_line, temp=corner.temp, options=logic.SIM_OPTIONS, source=source, seed=seed,
        far=vdd - source, points=points, ramp=[f"{value:.6e}" for value in ramp])
    expect = [point["label"] for point in points] + ["gate"]
    seeded = "" if seed is None else f" seed {seed}"
    return pool.Job(f"{device} {' '.join(bins)} W={width * 1e6:g}u L={length * 1e6:g}u{seeded} {label}",
                    deck, includes, expect)
