"""Text of an xschem schematic of kit MOS devices, each with a label on every pin, for the generators beside it."""

HEADER = "v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def um(value):
    return f"{value:g}u"


def text(title, notes, devices, ports, per_row=4):
    """devices are (name, model, drain, gate, source, bulk, w, l); ports a space-separated string."""
    lines = [f"T {{{title}}} -260 -440 0 0 0.4 0.4 {{}}"]
    lines += [f"T {{{note}}} -260 {-410 + 30 * index} 0 0 0.3 0.3 {{}}" for index, note in enumerate(notes)]
    for index, (device, model, drain, gate, source, bulk, width, length) in enumerate(devices):
        x, y = -100 + 220 * (index % per_row), -180 + 200 * (index // per_row)
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={device}\nl={um(length)}\nw={um(width)}\n"
                     f"ng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (source, drain) if model.endswith("pmos") else (drain, source)  # the kit symbols' pins
        for pin_x, pin_y, turn, flip, net in ((x + 20, y - 30, 3, 1, top), (x + 20, y + 30, 1, 0, bottom),
                                              (x - 20, y, 0, 0, gate), (x + 20, y, 0, 1, bulk)):
            lines.append(f"C {{devices/lab_pin.sym}} {pin_x} {pin_y} {turn} {flip} {{name=l{len(lines)} lab={net}}}")
    for index, port in enumerate(ports.split()):
        lines.append(f"C {{devices/iopin.sym}} -240 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return HEADER + "\n".join(lines) + "\n"
