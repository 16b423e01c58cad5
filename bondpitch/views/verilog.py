# Verilog model writer

from pathlib import Path

KEYS = {"switch": {"kind", "enable", "pins"},
        "drive": {"kind", "enable", "pin", "high", "low"},
        "driver": {"kind", "enable", "input", "pins"}}


class ModelError(ValueError):
    pass


def model_text(name: str, description: dict, generator: str) -> str:
    pins = description.get("pins", {})
    model = description.get("model")
    if not isinstance(model, dict):
        raise ModelError(f"{name}: cell.toml has no [model] table")

    # check the kind and its keys
    if "kind" not in model:
        raise ModelError(f"{name}: [model] has no key 'kind'")
    kind = model["kind"]
    if not isinstance(kind, str) or kind not in KEYS:
        raise ModelError(f"{name}: [model] kind {kind!r} is not one of {', '.join(sorted(KEYS))}")
    for key in model:
        if key not in KEYS[kind]:
            raise ModelError(f"{name}: [model] has unknown key {key!r} for kind {kind!r}")
    for key in sorted(KEYS[kind]):
        if key not in model:
            raise ModelError(f"{name}: [model] of kind {kind!r} has no key {key!r}")
    enable = _pin(name, pins, "enable", model["enable"], "input")

    ports = ", ".join(pins)
    lines = [f"// {name} model, written by {generator}; do not edit",
             "`timescale 1ns/1ps",
             f"module {name} ({ports});"]
    for pin_name, pin in pins.items():
        lines.append(f"  {pin['direction']} {pin_name};")

    # hide the behaviour from synthesis
    # Synthesis tools have no switch primitives and no analog levels, so every model is a black box to them.
    lines += ["", "`ifndef SYNTHESIS"]

    # join two pins only while enabled
    if kind == "switch":
        joined = model["pins"]
        if not isinstance(joined, list) or len(joined) != 2 or joined[0] == joined[1]:
            raise ModelError(f"{name}: [model] pins must name two different pins, not {joined!r}")
        first, second = (_pin(name, pins, "pins", pin, "inout") for pin in joined)
        lines += [f"  wire enabled = {enable} === 1'b1;",
                  f"  rtranif1 ({first}, {second}, enabled);"]

    # drive a pin pair from the input while enabled, to z while disabled and to x while the enable is x or z
    elif kind == "driver":
        driven = model["pins"]
        if not isinstance(driven, list) or len(driven) != 2 or driven[0] == driven[1]:
            raise ModelError(f"{name}: [model] pins must name two different pins, not {driven!r}")
        true, complement = (_pin(name, pins, "pins", pin, "output") for pin in driven)
        data = _pin(name, pins, "input", model["input"], "input")
        lines += [f"  assign {true} = {enable} === 1'b1 ? {data} : {enable} === 1'b0 ? 1'bz : 1'bx;",
                  f"  assign {complement} = {enable} === 1'b1 ? ~{data} : {enable} === 1'b0 ? 1'bz : 1'bx;"]

    # drive one pin to a level set by the enable, and to x while the enable is x or z
    else:
        driven = _pin(name, pins, "pin", model["pin"], "output")
        high, low = (_level(name, key, model[key]) for key in ("high", "low"))
        lines.append(f"  assign {driven} = {enable} === 1'b1 ? {high} : {enable} === 1'b0 ? {low} : 1'bx;")

    lines += ["`endif", "endmodule", ""]
    return "\n".join(lines)


def _pin(name: str, pins: dict[str, dict], key: str, pin, direction: str) -> str:
    if not isinstance(pin, str) or pin not in pins:
        raise ModelError(f"{name}: [model] {key} names {pin!r}, which is not in [pins]")
    if pins[pin].get("direction") != direction:
        raise ModelError(f"{name}: [model] {key} names {pin}, which must be an {direction}, "
                         f"not {pins[pin].get('direction')}")
    return pin


def _level(name: str, key: str, value) -> str:
    # refuse true and false, which Python counts as 1 and 0
    if isinstance(value, bool) or not isinstance(value, int) or value not in (0, 1):
        raise ModelError(f"{name}: [model] {key} must be 0 or 1, not {value!r}")
    return f"1'b{value}"


def write_model(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
