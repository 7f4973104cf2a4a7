"""Model fit of one corner"""
import time

from model import deck
from model.params import Fit


def fit_corner(corner):
    """Run the short block benches of a corner and return its Fit"""
    from model.fit_integrator import fit_integrator
    from model.fit_phasecomp import fit_phasecomp
    from model.fit_timing import fit_timing

    values = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp}
    notes = {}
    for part in (fit_integrator, fit_timing, fit_phasecomp):
        start = time.time()
        found = dict(part(corner))
        notes.update(found.pop("notes", {}))
        clash = sorted(set(found) & set(values))
        if clash:
            raise deck.BenchError(f"{part.__name__} fits {', '.join(clash)} again")
        values.update(found)
        deck.log(f"{part.__name__}: {time.time() - start:.0f} s")
    try:
        return Fit(notes=notes, **values).check()
    except (TypeError, ValueError) as error:
        raise deck.BenchError(f"fit at {corner.name}: {error}") from error
