import argparse
import os
import pathlib
import sys
import tomllib

LIMITS = pathlib.Path(__file__).resolve().parents[2] / "signoff" / "hurpi.limits.toml"
MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
RESCAP = {"": "typical", "high": "high", "low": "low"}


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(name):
    corner = corners()[name]
    combined = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        raise FileNotFoundError(f"no sky130A models under {combined}")
    process, res, cap = corner["process"], corner.get("res", ""), corner.get("cap", "")
    res_name, cap_name = RESCAP[res], RESCAP[cap]
    rescap = f"res_{res_name}__cap_{cap_name}"
    lines = [f"* {name}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res or 'nom'}, cap {cap or 'nom'}"]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/parameters_fet_{process}.spice",
              f".include {combined}/continuous/parameters_res_{res or 'nom'}.spice",
              f".include {combined}/continuous/parameters_cap_{cap or 'nom'}.spice"]
    lines += [f".include {combined}/continuous/{model}.spice" for model in MODEL_FILES]
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice model header for one corner of the specification")
    parser.add_argument("corner", choices=sorted(corners()))
    args = parser.parse_args(argv)
    sys.stdout.write(header(args.corner))


if __name__ == "__main__":
    main()
