"""Damaged copies of the kit's LVS deck sources (the ``*.lvs`` files under its ``lvs`` folder):
a device-parameter comparer planted where it would apply to MOS devices.  Only the text is
copied; nothing runs the copy."""
from __future__ import annotations

import shutil
from pathlib import Path

# where a MOS comparer can sit: a DSL call at top level, inside the reader that makes the
# schematic's MOS classes, or in a deck class derived from KLayout's MOS4 class
_PLANTS = {
    "top_level": ("sg13g2.lvs", None,
                  "tolerance('sg13_lv_nmos', 'W', :relative => 0.01)"),
    "in_reader": ("rule_decks/custom_reader.lvs", "    mos_class = RBA::DeviceClassMOS4Transistor.new",
                  "    mos_class.equal_parameters = "
                  "RBA::EqualDeviceParameters::new(RBA::DeviceClassMOS4Transistor::PARAM_W, 0.0, 0.01)"),
    "mos_class": ("rule_decks/custom_devices.lvs", None,
                  "class LooseMos < RBA::DeviceClassMOS4Transistor\n  def initialize\n"
                  "    self.equal_parameters = "
                  "RBA::EqualDeviceParameters::new(RBA::DeviceClassMOS4Transistor::PARAM_L, 0.0, 0.01)\n"
                  "  end\nend"),
}
PLANTS = tuple(_PLANTS)


def copy_lvs_sources(src: Path, out: Path) -> Path:
    """The ``*.lvs`` files of the deck folder ``src``, at the same relative paths under ``out``."""
    if out.exists():
        shutil.rmtree(out)
    for f in Path(src).rglob("*.lvs"):
        dst = out / f.relative_to(src)
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(f, dst)
    return out


def plant_mos_comparer(src: Path, out: Path, where: str) -> Path:
    """A copy of the deck sources with one MOS W or L comparer added (``where`` in PLANTS):
    after the line ``anchor`` of the file, or at its end."""
    rel, anchor, text = _PLANTS[where]
    copy_lvs_sources(src, out)
    f = out / rel
    lines = f.read_text().splitlines()
    at = lines.index(anchor) + 1 if anchor else len(lines)
    lines[at:at] = text.splitlines()
    f.write_text("\n".join(lines) + "\n")
    return out
