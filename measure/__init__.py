from .figures import (
    TrimFigures,
    best_code,
    box_ppm,
    carry_codes,
    carry_figures,
    code_distance,
    crossing_time,
    error_pct,
    settle_time,
    trim_figures,
    worst,
)
from .raw import MeasureError, Plot, read_raw, vector

__all__ = [
    "MeasureError",
    "Plot",
    "TrimFigures",
    "best_code",
    "box_ppm",
    "carry_codes",
    "carry_figures",
    "code_distance",
    "crossing_time",
    "error_pct",
    "read_raw",
    "settle_time",
    "trim_figures",
    "vector",
    "worst",
]
