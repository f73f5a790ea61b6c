"""The two digest attributes of every cell group of a Liberty file, and the
content digest (``wuprefix_content_digest``: SHA-256 of the group's own body
with that value blanked), so an edit of a committed table after ``make lib``
is caught.  The inputs digest is computed in ``digest``.
"""
from __future__ import annotations

import hashlib
import re

from ..spice.kitlib import group_span

INPUTS = "wuprefix_inputs_digest"
CONTENT = "wuprefix_content_digest"
BLANK = "sha256:" + "0" * 64
_VALUE = re.compile(rf'^(\s*{CONTENT} : ")sha256:[0-9a-f]{{64}}(";)$', re.M)


def sha(text: str | bytes) -> str:
    return "sha256:" + hashlib.sha256(text.encode() if isinstance(text, str) else text).hexdigest()


def body_start(text: str) -> int:
    """Where the library starts: after the header comment."""
    return text.index("*/\n") + 3 if text.startswith("/*") else 0


def cell_bodies(text: str) -> dict[str, tuple[int, int]]:
    """Body span (start, end) of every ``cell (name) { ... }`` group, in file order."""
    start = body_start(text)
    names = re.findall(r"^\s*cell \((\w+)\) \{$", text[start:], re.M)
    spans, at = {}, start
    for name in names:
        spans[name] = group_span(text, "cell", name, at)
        at = spans[name][1]
    return spans


def content_digest(body: str) -> str:
    """The digest of a cell group's body, its own content digest blanked."""
    return sha(_VALUE.sub(rf"\g<1>{BLANK}\g<2>", body))


def seal(text: str) -> str:
    """Fill every cell group's content digest with the digest of that group."""
    out, last = [], 0
    for a, b in cell_bodies(text).values():
        body = text[a:b]
        out += [text[last:a], _VALUE.sub(lambda m: m.group(1) + content_digest(body) + m.group(2),
                                          body, count=1)]
        last = b
    return "".join(out) + text[last:]


def carried(body: str) -> dict[str, str]:
    """The two digests a cell group's body carries ("" where one is missing)."""
    out = {}
    for key in (INPUTS, CONTENT):
        m = re.search(rf'^\s*{key} : "([^"]*)";$', body, re.M)
        out[key] = m.group(1) if m else ""
    return out
