"""Stimulus phases and start states of the modulator records at tt."""

from dataclasses import dataclass

import numpy as np

from lemcas import ideal

# Number of pooled records at tt (doc/estimator.md gives the spread behind it)
RECORD_COUNT = 1


@dataclass(frozen=True)
class Record:
    name: str
    phase: float
    v1_start: float
    v2_start: float
    v3_start: float

    def source_phase_degrees(self):
        return ideal.source_phase_degrees(self.phase) % 360


def records(count=RECORD_COUNT):
    """Records at phases spread evenly from the fixed phase, integrators starting at zero.

    Record 0 is the stimulus of every single-record corner run.
    """
    return [Record(f"record{index}", float(ideal.PHASE + 2 * np.pi * index / count), 0.0, 0.0, 0.0)
            for index in range(count)]


RECORDS = records()
