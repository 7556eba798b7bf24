"""Deliberate test bugs in a copy of the kit's LVS deck sources (the ``*.lvs`` files under its
``lvs`` folder): a device-parameter comparer planted where it would apply to MOS devices, which
the deck scan of tests/test_lvs_damage.py must find.  Only the text is copied; nothing runs the
copy."""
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
    """Not a fault: the ``*.lvs`` files of the deck folder ``src``, unchanged, at the same
    relative paths under ``out`` (raises ValueError when ``src`` holds none)."""
    if not any(Path(src).rglob("*.lvs")):
        raise ValueError(f"no *.lvs file under {src}")
    if out.exists():
        shutil.rmtree(out)
    for f in Path(src).rglob("*.lvs"):
        dst = out / f.relative_to(src)
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(f, dst)
    return out


def plant_mos_comparer(src: Path, out: Path, where: str) -> Path:
    """Deliberate test bug: a MOS W or L tolerance in the deck.  A copy of the deck sources
    with one comparer statement added to one file (``where`` in PLANTS): after the file's first
    line that is ``anchor``, or at its end.  Raises ValueError when the file, or the anchor in
    it, is not there, or the file holds the comparer already."""
    rel, anchor, text = _PLANTS[where]
    copy_lvs_sources(src, out)
    f = out / rel
    if not f.is_file():
        raise ValueError(f"no deck file {rel} under {src}")
    lines = f.read_text().splitlines()
    if anchor is not None and anchor not in lines:
        raise ValueError(f"no line {anchor.strip()!r} in {rel} under {src}")
    if text.splitlines()[0] in lines:
        raise ValueError(f"{rel} under {src} holds the comparer already")
    at = lines.index(anchor) + 1 if anchor else len(lines)
    lines[at:at] = text.splitlines()
    f.write_text("\n".join(lines) + "\n")
    return out
