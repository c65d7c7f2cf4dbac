"""Reader of tech/template.toml, the hd template and rule table."""

import tomllib
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "tech" / "template.toml"
SECTIONS = ("template", "layer", "rule")


class TemplateError(LookupError):
    pass


class Template:
    def __init__(self, tables, path):
        self.tables = tables
        self.path = path

    def _item(self, sections, name):
        for section in sections:
            item = self.tables[section].get(name)
            if item is not None:
                return item
        raise TemplateError(f"{self.path}: no {' or '.join(sections)} item named {name!r}")

    def value(self, name):
        value = self._item(("template", "rule"), name)["value"]
        return tuple(value) if isinstance(value, list) else value

    def layer(self, name):
        layer, datatype = self._item(("layer",), name)["value"]
        return layer, datatype

    def source(self, name):
        return self._item(SECTIONS, name)["source"]


def load(path=None):
    path = Path(path) if path is not None else DEFAULT_PATH
    try:
        tables = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: file not found; run python tech/make_template.py") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None
    for section in SECTIONS:
        items = tables.get(section)
        if not isinstance(items, dict):
            raise TemplateError(f"{path}: no [{section}] table")
        for name, item in items.items():
            if not isinstance(item, dict) or set(item) != {"value", "source"}:
                raise TemplateError(f"{path}: [{section}] {name} is not a {{value, source}} table")
    return Template(tables, path)
