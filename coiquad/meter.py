"""CPU seconds by part of a bench, simulators included, with progress on stderr."""

import os
import sys
from contextlib import contextmanager


class Meter:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.parts = {}

    def say(self, text):
        print(f"{self.bench} {self.corner}: {text}", file=sys.stderr, flush=True)

    @staticmethod
    def used():
        """CPU seconds of this process and of the simulators it waited for."""
        times = os.times()
        return times.user + times.system + times.children_user + times.children_system

    @contextmanager
    def part(self, name, text):
        self.say(text)
        before = self.used()
        try:
            yield
        finally:
            spent = self.used() - before
            self.parts[name] = self.parts.get(name, 0.0) + spent
            self.say(f"{text}: {spent:.0f} CPU s")
