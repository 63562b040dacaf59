import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sky130_hd.toml"
NM = 1000                           # database units per um


class RuleError(ValueError):
    pass


def load(path=RULES):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: rule table not found")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: not a readable rule table ({error})") from None
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
    for section in ("kit", "template", "tracks", "well", "layers", "device", "rules", "contact_row", "wiring"):
        if section not in table:
            raise RuleError(f"{path}: section [{section}] is missing")
        if not isinstance(table[section], dict):
            raise RuleError(f"{path}: [{section}] is not a table")
    table["_path"] = str(path)
    return table


def value(table, section, key):
    try:
        return table[section][key]
    except KeyError:
        raise RuleError(f"{table.get('_path', RULES)}: [{section}] {key} is missing") from None


def nm(table, section, key):
    """A dimension in database units, which must lie on the manufacturing grid."""
    number = value(table, section, key)
    if not isinstance(number, (int, float)):
        raise RuleError(f"{table.get('_path', RULES)}: [{section}] {key} is not a number")
    return to_nm(table, number, f"[{section}] {key}")


def to_nm(table, number, what="value"):
    units = round(number * NM)
    grid = round(table["kit"]["grid"] * NM)
    if abs(units - number * NM) > 1e-6 or units % grid:
        raise RuleError(f"{table.get('_path', RULES)}: {what} = {number} is off the {grid / NM} um grid")
    return units


def layer(table, name):
    pair = value(table, "layers", name)
    if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(x, int) for x in pair)):
        raise RuleError(f"{table.get('_path', RULES)}: [layers] {name} must be [layer, datatype]")
    return tuple(pair)
