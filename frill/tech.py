"""Kit layers by name (Metal1.pin), read from the kit's KLayout layer properties."""

import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache

from frill.rules import RuleTableError, expand


class LayerError(Exception):
    pass


@lru_cache(maxsize=None)
def _read(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleTableError(f"{path}: cannot read the kit's layer properties ({error})") from None
    layers = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (source or "").strip())
        if name and match:
            layers[name.strip()] = (int(match[1]), int(match[2]))
    if not layers:
        raise RuleTableError(f"{path}: no layers in the kit's layer properties")
    return layers


def layers(template):
    return _read(str(expand(template["kit"]["layer_properties"])))


def layer(template, name):
    """(layer, datatype) of a kit layer; 'Activ' means 'Activ.drawing'."""
    full = name if "." in name else f"{name}.drawing"
    found = layers(template).get(full)
    if found is None:
        raise LayerError(f"the kit {template['kit']['name']} has no layer {full}")
    return found
