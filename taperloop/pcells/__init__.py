"""Our own PCells, drawn with klayout.db: MOS stages, contacts, vias, rails, wells, taps."""
from .geom import Builder
from .mos import Stage, place_stages
from .rails import draw_rails
from .wells import draw_bands

__all__ = ["Builder", "Stage", "place_stages", "draw_rails", "draw_bands"]
