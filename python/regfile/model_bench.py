"""Parameters of the real-number model from its block runs, and its figures, alone or against the transistors.

usage: python3 -m regfile.model_bench parameters VDD BLOCK_LOG...
       python3 -m regfile.model_bench figures PARAMETERS MODEL_READ_LOG RANDOM_LOG [TRANSISTOR_READOUT]
"""

import math
import re
import sys
from pathlib import Path

# Each parameter takes the slower of the two ports: the longer delay, the larger load, the weaker
# stack, the lower trip and the shorter strobe. The replica serves both ports and prints each of
# its figures once, and should it print one twice, the later strobe is taken in the same way.
WORST = {"clock_to_wordline_ns": max, "strobe_to_output_ns": max,
         "bitline_capacitance_ff": max, "read_current_ua": min, "strobe_width_ns": min, "sense_trip_v": min,
         "replica_capacitance_ff": max, "replica_current_ua": min, "replica_trip_v": min,
         "replica_trip_to_done_ns": max}
POSITIVE = ("read_current_ua", "bitline_capacitance_ff", "strobe_width_ns",
            "replica_capacitance_ff", "replica_current_ua", "replica_trip_to_done_ns")
TRIPS = ("sense_trip_v", "replica_trip_v")
LINE = re.compile(r"^\s*(\w+)(?:\.port\d)?\s*=\s*(\S+)")


class ModelBenchError(Exception):
    pass


def figures_in(text, source="the log", names=None):
    """{name: [values]} of every 'name = number' line, a port suffix dropped, of the names given or all."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or names is not None and match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ModelBenchError(f"{source}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise ModelBenchError(f"{source}: {match[1]} is {match[2]}")
        found.setdefault(match[1], []).append(value)
    return found


def parameters(vdd, texts):
    """The model's parameters from the block logs, each the worst of its ports, with the supply."""
    found = {}
    for source, text in texts:
        for name, values in figures_in(text, source, WORST).items():
            found.setdefault(name, []).extend(values)
    missing = sorted(set(WORST) - set(found))
    if missing:
        raise ModelBenchError(f"no figure for {', '.join(missing)} in the block logs")
    for name in POSITIVE:
        for value in found[name]:
            if value <= 0:
                raise ModelBenchError(f"{name} is {value:g}, not positive")
    for name in TRIPS:
        for value in found[name]:
            if not 0 < value < vdd:
                raise ModelBenchError(f"{name} is {value:g}, outside the supply of {vdd:g} V")
    return {"supply_v": vdd, **{name: WORST[name](found[name]) for name in WORST}}


def only(found, name, source):
    values = found.get(name)
    if not values:
        raise ModelBenchError(f"{source} has no {name}")
    if len(values) > 1:
        raise ModelBenchError(f"{source} has {len(values)} values of {name}")
    return values[0]


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise ModelBenchError(f"the transistors' access time is {transistor_ns:g} ns")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def figures(parameter_text, model_text, random_text, transistor_text=None):
    """The model's own figures as (name, value) pairs, and its access against the transistors' where given."""
    model = figures_in(model_text, "the model's read")
    rand = figures_in(random_text, "the model's random sequence")
    missing = set(WORST) - set(figures_in(parameter_text, "the parameters"))
    if missing:
        raise ModelBenchError(f"the parameters lack {', '.join(sorted(missing))}")
    model_ns = only(model, "access_ns", "the model's read")
    found = [("access_ns", model_ns),
             ("margin_ns", only(model, "margin_ns", "the model's read")),
             ("read_errors", only(model, "errors", "the model's read")),
             ("random_errors", only(rand, "errors", "the model's random sequence"))]
    if transistor_text is None:
        return found

    transistor = figures_in(transistor_text, "the transistor read")
    transistor_ns = only(transistor, "access_ns", "the transistor read")
    return found + [("transistor_access_ns", transistor_ns),
                    ("access_error_pct", access_error_pct(model_ns, transistor_ns)),
                    ("transistor_errors", only(transistor, "errors", "the transistor read"))]


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(argv):
    try:
        if len(argv) >= 3 and argv[0] == "parameters":
            found = parameters(float(argv[1]), [(path, text_of(path)) for path in argv[2:]]).items()
        elif len(argv) in (4, 5) and argv[0] == "figures":
            found = figures(*[text_of(path) for path in argv[1:]])
        else:
            sys.exit(__doc__.strip())
    except (ModelBenchError, ValueError) as error:
        sys.exit(f"model_bench: {error}")
    for name, value in found:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
