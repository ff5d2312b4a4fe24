# Reading device sizes from the SPICE netlists, for the layout scripts.

import re

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def um(value):
    """A length in um as a PCell parameter, such as '0.13u'."""
    return "%gu" % round(value, 4)


def read_subckt(path, name):
    """Instances of one subcircuit: {instance: (nets, model, {parameter: value})}, w and l in um."""
    instances, inside = {}, False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            values = {key: number(value) * (1e6 if key in ("w", "l") else 1) for key, value in params.items()}
            instances[words[0]] = (nets[:-1], nets[-1], values)
    return instances


def read_ports(path, name):
    """Port names of one subcircuit, in order, continuation lines included."""
    lines, inside = [], False
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines += words[2:]
        elif inside and words and words[0] == "+":
            lines += words[1:]
        elif inside:
            break
    return [word for word in lines if "=" not in word]
