"""Cache of parsed `.measure` values, keyed by what decides a run's result."""

import hashlib
import json
import os
import threading
from pathlib import Path

from . import kit as kitmod
from . import ngspice


class CacheError(ValueError):
    pass


def key(deck_text, included):
    """SHA-256 of the rendered deck, the ngspice version line and the content of every included file."""
    return key_from_digests(deck_text, [kitmod.file_digest(path) for path in included])


def key_from_digests(deck_text, digests):
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    digest.update(("\n" + ngspice.version() + "\n").encode())
    for item in digests:
        digest.update(f"{item}\n".encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
        except ValueError as error:
            raise CacheError(f"cache entry {path} is garbled: {error}") from None
        if not isinstance(entry, dict) or not {"values", "failed", "probes"} <= set(entry):
            raise CacheError(f"cache entry {path} lacks values, failures or probes")
        return entry

    def put(self, key, entry):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        temporary.write_text(json.dumps(entry, sort_keys=True))
        temporary.replace(path)
