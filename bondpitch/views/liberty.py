# Liberty writer

from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddio: float
    temp: float


@dataclass
class CellTiming:
    name: str
    area_um2: float
    pins: dict[str, dict]
    capacitance_pf: dict[str, float] = field(default_factory=dict)
    leakage_nw: float | None = None
    functions: dict[str, str] = field(default_factory=dict)
    three_state: dict[str, str] = field(default_factory=dict)


class LibertyError(ValueError):
    pass


def driver_logic(name: str, description: dict) -> tuple[dict[str, str], dict[str, str]]:
    # functions and three-state conditions of a driver's pads, from the [model] table of its cell.toml
    model = description.get("model")
    if not isinstance(model, dict) or model.get("kind") != "driver":
        return {}, {}
    pins = description.get("pins", {})
    driven, data, enable = model.get("pins"), model.get("input"), model.get("enable")
    if not isinstance(driven, list) or len(driven) != 2:
        raise LibertyError(f"{name}: [model] pins must name the two pads, not {driven!r}")
    for pin, direction in ((driven[0], "output"), (driven[1], "output"), (data, "input"), (enable, "input")):
        if not isinstance(pin, str) or pins.get(pin, {}).get("direction") != direction:
            raise LibertyError(f"{name}: [model] names {pin!r}, which is not an {direction} in [pins]")
    true, complement = driven
    return {true: data, complement: f"!{data}"}, {true: f"!{enable}", complement: f"!{enable}"}


def voltage(pin: dict, corner: Corner) -> float:
    return {"vdd": corner.vdd, "vddio": corner.vddio}.get(pin.get("voltage", ""), 0.0)


def domain_pins(pins: dict[str, dict], domain: str) -> tuple[str, str]:
    # pick the supply pair of a signal pin
    if domain == "vdd":
        return "vdd", "vss"
    return "iovdd", "iovss"


def cell_text(cell: CellTiming, corner: Corner) -> list[str]:
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {cell.area_um2:.3f} ;",
             "    dont_touch : true ;",
             "    dont_use : true ;",
             "    is_macro_cell : true ;"]
    if cell.leakage_nw is not None:
        lines.append(f"    cell_leakage_power : {cell.leakage_nw:.4g} ;")

    # supply pins
    for name, pin in cell.pins.items():
        if pin["use"] in ("power", "ground"):
            kind = "primary_power" if pin["use"] == "power" else "primary_ground"
            lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name} ;",
                      f"      pg_type : {kind} ;", "    }"]

    # signal pins
    for name, pin in cell.pins.items():
        if pin["use"] in ("power", "ground"):
            continue
        if name not in cell.capacitance_pf:
            raise LibertyError(f"{cell.name}: no measured capacitance for pin {name}")
        power, ground = domain_pins(cell.pins, pin.get("domain", "vddio"))
        lines += [f"    pin ({name}) {{",
                  f"      direction : {pin['direction']} ;",
                  f"      capacitance : {cell.capacitance_pf[name]:.5f} ;",
                  f"      related_power_pin : {power} ;",
                  f"      related_ground_pin : {ground} ;"]
        if name in cell.functions:
            lines.append(f'      function : "{cell.functions[name]}" ;')
        if name in cell.three_state:
            lines.append(f'      three_state : "{cell.three_state[name]}" ;')
        if name.startswith("pad"):
            lines.append("      is_pad : true ;")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(name: str, cells: list[CellTiming], corner: Corner, generator: str) -> str:
    lines = [f"/* {name}, written by {generator}; do not edit */",
             f"library ({name}) {{",
             "  delay_model : table_lookup ;",
             '  time_unit : "1ns" ;',
             '  voltage_unit : "1V" ;',
             '  current_unit : "1mA" ;',
             '  pulling_resistance_unit : "1kohm" ;',
             '  leakage_power_unit : "1nW" ;',
             "  capacitive_load_unit (1, pf) ;",
             "  input_threshold_pct_rise : 50 ;",
             "  input_threshold_pct_fall : 50 ;",
             "  output_threshold_pct_rise : 50 ;",
             "  output_threshold_pct_fall : 50 ;",
             "  slew_lower_threshold_pct_rise : 20 ;",
             "  slew_lower_threshold_pct_fall : 20 ;",
             "  slew_upper_threshold_pct_rise : 80 ;",
             "  slew_upper_threshold_pct_fall : 80 ;",
             "  nom_process : 1 ;",
             f"  nom_voltage : {corner.vdd} ;",
             f"  nom_temperature : {corner.temp} ;",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1 ;",
             f"    voltage : {corner.vdd} ;",
             f"    temperature : {corner.temp} ;",
             "  }",
             f"  default_operating_conditions : {corner.name} ;",
             f"  voltage_map (vdd, {corner.vdd}) ;",
             "  voltage_map (vss, 0) ;",
             f"  voltage_map (iovdd, {corner.vddio}) ;",
             "  voltage_map (iovss, 0) ;"]
    for cell in cells:
        lines += cell_text(cell, corner)
    lines += ["}", ""]
    return "\n".join(lines)


def write_liberty(path: Path, name: str, cells: list[CellTiming], corner: Corner, generator: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(name, cells, corner, generator))
    return path
