# Verilog model writer

from pathlib import Path


def termination_model(name: str, pins: dict[str, dict], generator: str) -> str:
    ports = ", ".join(pins)
    lines = [f"// {name} model, written by {generator}; do not edit",
             "`timescale 1ns/1ps",
             f"module {name} ({ports});"]
    for pin_name, pin in pins.items():
        lines.append(f"  {pin['direction']} {pin_name};")

    # connect the pads only while enabled
    # Synthesis tools have no switch primitives, so they see a black box.
    lines += ["",
              "`ifndef SYNTHESIS",
              "  wire enabled = en === 1'b1;",
              "  rtranif1 (padp, padn, enabled);",
              "`endif",
              "endmodule", ""]
    return "\n".join(lines)


def write_model(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
