"""Parallel MOS fingers of an extracted netlist merged into one instance each, in the schematic's form."""

import re
from decimal import Decimal, InvalidOperation

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
TURNED = {"w": "w", "as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
SUFFIX = {exponent: suffix for suffix, exponent in SCALE.items()}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class NetlistError(ValueError):
    pass


def number(text):
    """SPICE value with an optional scale suffix, exactly, as a Decimal."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation as error:
        raise NetlistError(f"'{text}' is not a number") from error
    suffix = (match.group(2) or "").lower()
    return value.scaleb(SCALE[suffix]) if suffix else value


def spelled(value):
    """A Decimal written with the scale suffix that leaves 1 to 999 in front of it."""
    if value == 0:
        return "0"
    exponent = 3 * (value.adjusted() // 3)
    exponent = max(min(exponent, 12), -18)
    mantissa = value.scaleb(-exponent).normalize()
    text = f"{mantissa:f}"
    if exponent == 0:
        return text
    return text + SUFFIX[exponent]


def logical_lines(text):
    """Physical lines grouped into statements: a line that starts with + continues the one above."""
    statements = []
    for line in text.splitlines(keepends=True):
        if line.lstrip().startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    return statements


def parse_mos(statement, models):
    """(name, nets, model, parameters, comment) of a MOS instance, or None for any other statement."""
    joined = " ".join(line.strip().lstrip("+").strip() if index else line.strip()
                      for index, line in enumerate(statement))
    if joined[:1].lower() != "x":
        return None
    body, comment = (re.split(r"\s\$", joined, maxsplit=1) + [""])[:2]
    fields = re.sub(r"\s*=\s*", "=", body).split()
    positional = [field for field in fields if "=" not in field]
    first_parameter = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if len(positional) != first_parameter:
        raise NetlistError(f"instance line with a bare word among its parameters: {joined}")
    if len(positional) < 2:
        raise NetlistError(f"instance line without nets and subcircuit: {joined}")
    model = positional[-1]
    if model.lower() not in models:
        return None

    name, nets = positional[0], positional[1:-1]
    if len(nets) != 4:
        raise NetlistError(f"MOS instance with {len(nets)} nets instead of 4: {joined}")
    parameters = {}
    for field in fields[first_parameter:]:
        key, value = field.split("=", 1)
        if not key or not value or key.lower() in parameters:
            raise NetlistError(f"MOS instance with a malformed or repeated parameter '{field}': {joined}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS instance without {key}: {joined}")
    for key in SUMMED + ("l", "ng", "m"):
        if key in parameters:
            try:
                number(parameters[key])
            except NetlistError as error:
                raise NetlistError(f"{error} in {key} of {joined}") from None
    # m gives all its copies one width draw, so it is refused rather than folded into ng
    if "m" in parameters and number(parameters["m"]) != 1:
        raise NetlistError(f"MOS instance with m, which this merge never writes or reads: {joined}")
    fingers = number(parameters.get("ng", "1"))
    if fingers < 1 or fingers != fingers.to_integral_value():
        raise NetlistError(f"MOS instance with ng={parameters['ng']}: {joined}")
    return name, nets, model, parameters, comment.strip()


def group_key(scope, nets, model, parameters):
    """Same scope, model, gate, bulk, drain and source in either order, l, finger width and other parameters."""
    drain, gate, source, bulk = (net.lower() for net in nets)
    fingers = number(parameters.get("ng", "1"))
    others = tuple(sorted((key, value.lower()) for key, value in parameters.items()
                          if key not in SUMMED + ("l", "ng")))
    return (scope, model.lower(), gate, bulk, frozenset((drain, source)),
            number(parameters["l"]), number(parameters["w"]) / fingers, others)


def merged_line(members):
    name, nets, model, parameters, comment = members[0]

    # a finger without junction areas gets the kit's own, so it cannot be summed with given ones
    for key in SUMMED:
        given = [key in member[3] for member in members]
        if any(given) and not all(given):
            raise NetlistError(f"fingers of {name} differ in whether they give {key}")

    # a finger turned round has its source on the merged drain
    totals = dict.fromkeys(SUMMED, Decimal(0))
    for _, member_nets, _, member_parameters, _ in members:
        turned = member_nets[0].lower() != nets[0].lower()
        for key, value in member_parameters.items():
            if key in SUMMED:
                totals[TURNED[key] if turned else key] += number(value)
    written = dict(parameters)
    for key in SUMMED:
        if key in parameters:
            written[key] = spelled(totals[key])
    written["ng"] = str(int(sum(number(member[3].get("ng", "1")) for member in members)))
    order = list(parameters)
    if "ng" not in order:
        order.insert(order.index("l") + 1, "ng")
    fields = [name, *nets, model] + [f"{key}={written[key]}" for key in order]
    return " ".join(fields) + (f" $ {comment.strip()}" if comment.strip() else "") + "\n"


def merge_fingers(text, models=MOS_MODELS):
    """The netlist with each group of parallel MOS fingers written as one instance named after its first member.

    w, as, ad, ps and pd are summed, each area on its own net, and ng counts the fingers, as the
    schematic writes a device.
    Every line that is not a MOS instance is kept as it is.
    """
    models = {model.lower() for model in models}
    groups, placed, scope = {}, [], 0
    for statement in logical_lines(text):
        head = statement[0].strip().lower()
        if head.startswith(".subckt") or head.startswith(".ends"):
            scope += 1
        instance = parse_mos(statement, models)
        if instance is None:
            placed.append("".join(statement))
            continue
        key = group_key(scope, *instance[1:4])
        if key not in groups:
            groups[key] = ("".join(statement), [])
            placed.append(key)
        groups[key][1].append(instance)

    output = []
    for item in placed:
        if isinstance(item, str):
            output.append(item)
        else:
            original, members = groups[item]
            output.append(original if len(members) == 1 else merged_line(members))
    return "".join(output)


def mos_count(text, models=MOS_MODELS):
    """Number of MOS instances in a netlist."""
    models = {model.lower() for model in models}
    return sum(parse_mos(statement, models) is not None for statement in logical_lines(text))
