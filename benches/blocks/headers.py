"""Corner headers for the block benches: build/hdr/CORNER.spice and build/hdr/.spiceinit.

The block benches (plain ngspice decks in this folder) .include one of these. Each header holds
the kit's corner libraries for the corner's process and passives, its temperature and its
supply, read from the corners of signoff/wisla.limits.toml; the sign-off benches get theirs from
signoff instead. Run from the project's root: python3 benches/blocks/headers.py
"""
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODELS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def header(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return "\n".join([
        f"* {corner['name']}",
        f".lib {MODELS / 'models' / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {MODELS / 'models' / 'cornerRES.lib'} res_{res}",
        f".lib {MODELS / 'models' / 'cornerCAP.lib'} cap_{cap}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


def main():
    limits = tomllib.loads((ROOT / "signoff" / "wisla.limits.toml").read_text())
    folder = ROOT / "build" / "hdr"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in limits["corner"]:
        (folder / f"{corner['name']}.spice").write_text(header(corner))
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *[f"osdi {path}" for path in osdi], ""]))
    print(f"wrote {len(limits['corner'])} corner headers in {folder}")


if __name__ == "__main__":
    main()
