# Row template reader

from pathlib import Path

import yaml


class TemplateError(Exception):
    pass


def to_nm(value, key="value"):
    """Turn a length in um into whole nanometres, refusing values off the 1 nm grid."""
    scaled = value * 1000
    nm = round(scaled)
    if abs(scaled - nm) > 1e-6:
        raise TemplateError(f"{key} = {value} um is not on the 1 nm grid")
    return int(nm)


def key_name(keys):
    return ".".join(str(key) for key in keys)


class Template:
    def __init__(self, data, path):
        self.data = data
        self.path = Path(path)

    def value(self, *keys):
        node = self.data
        for depth, key in enumerate(keys):
            if isinstance(node, dict) and key in node:
                node = node[key]
            elif isinstance(node, list) and isinstance(key, int) and 0 <= key < len(node):
                node = node[key]
            else:
                raise TemplateError(f"{self.path}: missing key {key_name(keys[:depth + 1])}")
        return node

    def require(self, key_paths):
        missing = []
        for keys in key_paths:
            try:
                self.value(*keys)
            except TemplateError:
                missing.append(key_name(keys))
        if missing:
            plural = "key" if len(missing) == 1 else "keys"
            raise TemplateError(f"{self.path}: missing {plural} {', '.join(missing)}")

    def text(self, *keys):
        value = self.value(*keys)
        if not isinstance(value, str) or not value.strip():
            raise TemplateError(f"{self.path}: {key_name(keys)} must be a name, got {value!r}")
        return value

    def um(self, *keys):
        value = self.value(*keys)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(f"{self.path}: {key_name(keys)} must be a number in um, got {value!r}")
        return float(value)

    def nm(self, *keys):
        return to_nm(self.um(*keys), f"{self.path}: {key_name(keys)}")

    def um_range(self, *keys):
        value = self.value(*keys)
        if not isinstance(value, list) or len(value) != 2:
            raise TemplateError(f"{self.path}: {key_name(keys)} must be a pair [low, high], got {value!r}")
        low, high = (self.um(*keys, index) for index in range(2))
        if low >= high:
            raise TemplateError(f"{self.path}: {key_name(keys)} must run from low to high, got {value!r}")
        return low, high

    def nm_range(self, *keys):
        low, high = self.um_range(*keys)
        name = f"{self.path}: {key_name(keys)}"
        return to_nm(low, name), to_nm(high, name)

    def layer(self, name):
        value = self.value("layers", name)
        valid = (
            isinstance(value, list)
            and len(value) == 2
            and all(isinstance(number, int) and not isinstance(number, bool) and number >= 0 for number in value)
        )
        if not valid:
            raise TemplateError(f"{self.path}: layers.{name} must be [layer, datatype], got {value!r}")
        return value[0], value[1]


def load(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such template file")
    try:
        data = yaml.safe_load(path.read_text())
    except UnicodeDecodeError:
        raise TemplateError(f"{path}: not a text file") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" line {mark.line + 1}" if mark is not None else ""
        problem = getattr(error, "problem", None) or str(error)
        raise TemplateError(f"{path}:{where} cannot be read as YAML ({problem})") from None
    if not isinstance(data, dict):
        raise TemplateError(f"{path}: the template must be a mapping of keys")
    template = Template(data, path)
    template.require(required)
    return template
