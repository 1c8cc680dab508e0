import math
from dataclasses import dataclass
from pathlib import Path

from ..characterise.lookup import CornerTable, LookupRangeError
from ..characterise.passives import PassiveError, Passives
from ..characterise.tables import TableError
from ..sizer.corners import SpecError, load_limits
from ..sizer.design import design_from_data
from ..sizer.devices import SizingError
from ..sizer.predict import NOISE_FREQUENCIES
from ..sizer.run import predict_all

LABELS = {1e3: "1k", 1e5: "100k"}
FAILURES = (SizingError, LookupRangeError, TableError, PassiveError, SpecError)


class PredictionError(ValueError):
    pass


@dataclass
class Prediction:
    figures: dict                    # (figure, corner) -> MHz or nV/rtHz
    shares: dict                     # (label, device) -> nV/rtHz at the input, at the shares' common mode
    totals: dict                     # label -> nV/rtHz, the sum of the shares


def repredict(sizing, tables, limits_path, corners, common_mode, share_corner="tt"):
    """The figures of the design that sizing.json describes, predicted
    again from the tables with the sizer's own corner model. The numbers
    that the sizer stored beside the design are never read."""
    try:
        design = design_from_data(sizing)
        limits = load_limits(limits_path)
        known = {corner.name: corner for corner in limits.corners}
        unknown = [name for name in list(corners) + [share_corner] if name not in known]
        if unknown:
            raise PredictionError(f"{', '.join(unknown)} is no corner of {limits_path}")
        wanted = set(corners) | {share_corner}
        processes = sorted({known[name].process for name in wanted})
        loaded = {process: CornerTable.load(Path(tables) / f"{process}.parquet") for process in processes}
        passives = Passives.load(Path(tables) / "passives.parquet")
        results = predict_all(design, loaded, passives, limits, names=wanted)
        noise = results[share_corner]["model"].figures(common_mode)["noise"]
    except FAILURES as error:
        raise PredictionError(f"the design of the sizing cannot be predicted: {error}") from None

    figures = {}
    for corner in corners:
        result = results[corner]
        figures["gbw", corner] = result["gbw_mhz"]
        figures["noise_1k", corner] = result["noise_1k_nv"]
        figures["noise_100k", corner] = result["noise_100k_nv"]
    shares = {(LABELS[frequency], device): math.sqrt(share[frequency]["ef_form"]) * 1e9
              for device, share in noise["shares"].items() for frequency in NOISE_FREQUENCIES}
    totals = {LABELS[frequency]: math.sqrt(noise["total"][frequency]) * 1e9 for frequency in NOISE_FREQUENCIES}
    return Prediction(figures, shares, totals)
