from __future__ import annotations

import sys
import time

from tqdm import tqdm


class Progress:
    """Decks finished of a stage's total, on stderr: a bar on a terminal, else a line at each tenth."""

    def __init__(self, stage: str, total: int, hits: int, stream=None, clock=time.monotonic):
        if total < 1 or not 0 <= hits <= total:
            raise ValueError(f"progress of {stage}: {hits} cache hits of {total} decks")
        self.stage = stage
        self.total = total
        self.hits = hits
        self.done = hits
        self.stream = stream if stream is not None else sys.stderr
        self.clock = clock
        self.start = clock()
        self.tenth = self.done * 10 // total
        isatty = getattr(self.stream, "isatty", None)
        self.bar = None
        if isatty is not None and isatty():
            self.bar = tqdm(total=total, initial=hits, desc=stage, unit="deck", file=self.stream,
                            postfix=f"{hits} cache hits", dynamic_ncols=True, leave=True)
        else:
            self._line()

    def line(self) -> str:
        return (f"netcorr: {self.stage}: {self.done}/{self.total} decks, {self.hits} cache hits, "
                f"{self.clock() - self.start:.0f} s")

    def _line(self):
        print(self.line(), file=self.stream, flush=True)

    def advance(self):
        if self.done >= self.total:
            raise ValueError(f"progress of {self.stage}: more decks finished than {self.total}")
        self.done += 1
        if self.bar is not None:
            self.bar.update(1)
            return
        tenth = self.done * 10 // self.total
        if tenth > self.tenth:
            self.tenth = tenth
            self._line()

    def close(self):
        if self.bar is not None:
            self.bar.close()
