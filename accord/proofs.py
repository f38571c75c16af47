import math

from .errors import AccordError
from .fitting import fanout3_bound
from .measure import ELR_TOLERANCE


class ProofError(AccordError):
    pass


def fanout3_misses(rows, stage_column="fo3_stage_ps"):
    """Arcs and edges whose T0 + 3 * T1 misses the stage bench by more than the bound."""
    misses = []
    for row in rows:
        try:
            predicted = float(row["fo3_predicted_ps"]) * 1e-12
            measured = float(row[stage_column]) * 1e-12
        except (KeyError, TypeError, ValueError) as error:
            raise ProofError(f"{row.get('cell', '?')} {row.get('pin', '?')} {row.get('edge', '?')}: "
                             f"unreadable fanout-3 figures ({error})") from error
        if not (math.isfinite(measured) and math.isfinite(predicted) and measured > 0 and predicted > 0):
            raise ProofError(f"{row['cell']} {row['pin']} {row['edge']}: fanout-3 delays must be positive and finite")
        ratio = abs(predicted - measured) / fanout3_bound(measured)
        if ratio > 1:
            misses.append({"cell": row["cell"], "pin": row["pin"], "when": row["when"], "edge": row["edge"],
                           "predicted_ps": predicted * 1e12, "stage_ps": measured * 1e12,
                           "error_pct": 100 * (predicted - measured) / measured, "ratio": ratio})
    return misses


def step_misses(rows, tolerance=ELR_TOLERANCE):
    """Arcs and edges whose step discharge misses C times the 50 to 100 % integral by more than the tolerance."""
    misses = []
    for row in rows:
        try:
            measured = float(row["step_ps"])
            expected = float(row["step_from_elr_ps"])
        except (KeyError, TypeError, ValueError) as error:
            raise ProofError(f"{row.get('cell', '?')} {row.get('pin', '?')} {row.get('edge', '?')}: "
                             f"unreadable step figures ({error})") from error
        if not (math.isfinite(measured) and math.isfinite(expected) and measured > 0 and expected > 0):
            raise ProofError(f"{row['cell']} {row['pin']} {row['edge']}: step times must be positive and finite")
        error = (measured - expected) / expected
        if abs(error) > tolerance:
            misses.append({"cell": row["cell"], "pin": row["pin"], "when": row["when"], "edge": row["edge"],
                           "measured_ps": measured, "expected_ps": expected, "error_pct": 100 * error})
    return misses
