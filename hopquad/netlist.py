"""Finger merge of kit MOS devices"""

import re
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# parameters that follow the drain or the source when the two are swapped
SIDES = (("ad", "as"), ("pd", "ps"))

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


class NetlistError(ValueError):
    pass


def value_key(text):
    """A parameter value in a form that compares equal for equal numbers."""
    text = text.lower()
    if text.startswith("{") or text.startswith("'"):
        if text[-1] != {"{": "}", "'": "'"}[text[0]] or len(text) < 3:
            raise NetlistError(f"unclosed expression {text!r}")
        return text
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"value {text!r} is not a number")
    number = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    return f"{number:.12g}"


def statements(text):
    """Logical lines as lists of their raw lines, continuations joined to their first line."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("+"):
            if not found or found[-1][0].lstrip().startswith("*"):
                raise NetlistError(f"line {number}: continuation with no line to continue")
            found[-1].append(line)
        else:
            found.append([line])
    return found


def words_of(raw):
    """Words of one logical line, its continuations joined and its trailing comment dropped."""
    joined = " ".join([raw[0]] + [line.lstrip()[1:] for line in raw[1:]])
    return re.split(r"[$;]", joined)[0].split()


def is_mos(words):
    """True for an instance of a kit MOS model, which must have four nodes."""
    if not words or words[0][0] not in "xX":
        return False
    places = [index for index, word in enumerate(words) if word.lower() in MOS_MODELS]
    if not places:
        return False
    if places != [5] or "=" in "".join(words[1:5]):
        raise NetlistError(f"{words[0]}: a kit MOS needs four nodes before its model")
    return True


class Device:
    """One kit MOS instance: name, nodes, model and its parameters in written order."""

    def __init__(self, words):
        self.name = words[0]
        self.nodes = words[1:5]
        self.model = words[5]
        self.params = []
        seen = set()
        for word in words[6:]:
            key, equal, value = word.partition("=")
            key = key.lower()
            if not equal or not key or not value:
                raise NetlistError(f"{self.name}: {word!r} is not a parameter")
            if key in seen:
                raise NetlistError(f"{self.name}: parameter {key} given twice")
            seen.add(key)
            self.params.append((key, value))
        values = dict(self.params)
        self.count = 1
        if "m" in values:
            try:
                count = float(value_key(values["m"]))
            except ValueError:
                raise NetlistError(f"{self.name}: m={values['m']} is not a number") from None
            if count < 1 or count != int(count):
                raise NetlistError(f"{self.name}: m={values['m']} is not a whole count")
            self.count = int(count)

    def key(self):
        """Everything but the name and m, with drain and source in a fixed order."""
        drain, gate, source, bulk = (node.lower() for node in self.nodes)
        values = {key: value_key(value) for key, value in self.params if key != "m"}
        swapped = dict(values)
        for first, second in SIDES:
            swapped[first], swapped[second] = values.get(second), values.get(first)
            for side in (first, second):
                if swapped[side] is None:
                    del swapped[side]
        forward = (drain, source, tuple(sorted(values.items())))
        backward = (source, drain, tuple(sorted(swapped.items())))
        drain, source, params = min(forward, backward)
        return self.model.lower(), gate, bulk, drain, source, params

    def line(self, count):
        params = [f"{key}={value}" for key, value in self.params if key != "m"]
        if count != 1:
            params.append(f"m={count}")
        return " ".join([self.name] + self.nodes + [self.model] + params)


def merge(text):
    """Merge kit MOS fingers equal in every node and parameter into one instance with m.

    Drain and source of each finger are put in one order, their areas and
    perimeters with them, before fingers are compared. Returns the merged text,
    the device count before and after.
    """
    out = []
    groups = {}
    before = after = 0
    scope = []
    for raw in statements(text):
        words = words_of(raw)
        word = words[0].lower() if words and not words[0].startswith("*") else ""
        if word == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            scope.append(words[1].lower())
        elif word == ".ends":
            if not scope:
                raise NetlistError(".ends with no .subckt")
            scope.pop()
        if not (word.startswith("x") and is_mos(words)):
            out.append(raw)
            continue

        device = Device(words)
        before += 1
        key = (tuple(scope),) + device.key()
        if key in groups:
            groups[key][1] += device.count
            continue
        groups[key] = [device, device.count, raw, len(out)]
        out.append(None)
        after += 1
    if scope:
        raise NetlistError(f".subckt {scope[-1]} has no .ends")

    # write each group at its first finger's place
    for device, count, raw, index in groups.values():
        out[index] = raw if count == device.count else [device.line(count)]
    merged = "\n".join(line for raw in out for line in raw)
    return merged + "\n", before, after


def merge_file(source, target):
    """Write the merged netlist of source to target; returns the device counts before and after."""
    source = Path(source)
    if not source.is_file():
        raise FileNotFoundError(f"no netlist {source}")
    text, before, after = merge(source.read_text())
    Path(target).write_text(text)
    return before, after
