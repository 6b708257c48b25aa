# ----------------------------------------------------------------------------
# template.py    loader of the nelo row template
# ----------------------------------------------------------------------------

import math
import pathlib
import tomllib

GRID = 0.005
DEFAULT = pathlib.Path(__file__).with_name("template.toml")

# --------------------------------------------------------------- schema ---

LENGTH = "length"
SCHEMA = {
    "site": {"name": str, "width": LENGTH, "tracks": int, "track_pitch": LENGTH,
             "height": LENGTH},
    "rails": {"layer": str, "width": LENGTH},
    "devices": {"nmos": str, "pmos": str, "gate_length": LENGTH, "gate_pitch": LENGTH,
                "first_gate_x": LENGTH, "end_contact": LENGTH, "nmos_top": LENGTH,
                "nmos_bottom": LENGTH, "pmos_bottom": LENGTH, "pmos_top": LENGTH,
                "side_margin": LENGTH, "nmos_width": LENGTH, "pmos_width": LENGTH},
    "gate_contacts": {"lower_y": LENGTH, "upper_y": LENGTH},
    "wells": {"nwell_bottom": LENGTH, "nwell_overhang": LENGTH, "psd_bottom": LENGTH,
              "psd_overhang_x": LENGTH, "psd_overhang_y": LENGTH,
              "tgo_overhang": LENGTH},
    "pins": {"layer": str, "width": LENGTH, "m2_pitch": LENGTH, "m2_offset": LENGTH,
             "lowest_track": int, "highest_track": int},
    "tap": {"cell": str, "width_sites": int, "pitch": LENGTH},
    "layers": {"Activ": list, "GatPoly": list, "Cont": list, "Metal1": list,
               "Metal1_pin": list, "Metal1_text": list, "Via1": list, "Metal2": list,
               "pSD": list, "NWell": list, "ThickGateOx": list, "prBoundary": list},
    "rules": {"cont_size": LENGTH, "cont_space": LENGTH, "activ_cont": LENGTH,
              "poly_cont": LENGTH, "poly_cont_activ": LENGTH, "cont_gate": LENGTH,
              "poly_endcap": LENGTH, "poly_space": LENGTH, "poly_activ": LENGTH,
              "poly_width": LENGTH, "m1_width": LENGTH, "m1_space": LENGTH,
              "m1_endcap": LENGTH, "m1_area": "area", "m1_wide_width": LENGTH,
              "m1_wide_space": LENGTH, "m2_width": LENGTH, "m2_space": LENGTH,
              "m2_area": "area", "activ_space": LENGTH, "via1_size": LENGTH,
              "via1_m1": LENGTH, "via1_endcap": LENGTH},
}


class TemplateError(ValueError):
    pass


class Section:
    def __init__(self, name, values):
        self._name = name
        self.__dict__.update(values)

    def __repr__(self):
        return f"Section({self._name})"


class Template:
    def __init__(self, data, path):
        self.path = path
        for name, values in data.items():
            setattr(self, name, Section(name, values))

    def layer(self, name):
        return tuple(getattr(self.layers, name))

    def cell_width(self, sites):
        return round(sites * self.site.width, 3)


# --------------------------------------------------------------- checks ---

def on_grid(value):
    steps = value / GRID
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def check_value(section, key, kind, value):
    where = f"[{section}] {key}"
    if kind == LENGTH or kind == "area":
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(f"{where}: expected a number, got {value!r}")
        if kind == LENGTH and not on_grid(value):
            raise TemplateError(f"{where}: {value} is off the {GRID} um grid")
        return float(value)
    if kind is list:
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in value)):
            raise TemplateError(f"{where}: expected [layer, datatype], got {value!r}")
        return value
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise TemplateError(f"{where}: expected an integer, got {value!r}")
    if kind is str and not isinstance(value, str):
        raise TemplateError(f"{where}: expected a string, got {value!r}")
    return value


def check_consistency(data):
    site = data["site"]
    if not math.isclose(site["tracks"] * site["track_pitch"], site["height"], abs_tol=1e-9):
        raise TemplateError("[site] height is not tracks times track_pitch")
    devices = data["devices"]
    if devices["nmos_top"] - devices["nmos_width"] < devices["nmos_bottom"] - 1e-9:
        raise TemplateError("[devices] nmos_width does not fit its band")
    if devices["pmos_bottom"] + devices["pmos_width"] > devices["pmos_top"] + 1e-9:
        raise TemplateError("[devices] pmos_width does not fit its band")
    pins = data["pins"]
    if not 0 < pins["lowest_track"] <= pins["highest_track"] < site["tracks"]:
        raise TemplateError("[pins] track range lies outside the row")


def parse(text, path="<text>"):
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from error
    data = {}
    for section, keys in SCHEMA.items():
        if section not in raw:
            raise TemplateError(f"{path}: missing section [{section}]")
        values = {}
        for key, kind in keys.items():
            if key not in raw[section]:
                raise TemplateError(f"{path}: missing key [{section}] {key}")
            values[key] = check_value(section, key, kind, raw[section][key])
        extra = set(raw[section]) - set(keys)
        if extra:
            raise TemplateError(f"{path}: unknown keys in [{section}]: {sorted(extra)}")
        data[section] = values
    extra = set(raw) - set(SCHEMA)
    if extra:
        raise TemplateError(f"{path}: unknown sections {sorted(extra)}")
    check_consistency(data)
    return Template(data, path)


def load(path=DEFAULT):
    path = pathlib.Path(path)
    return parse(path.read_text(), str(path))
