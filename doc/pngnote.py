# ----------------------------------------------------------------------------
# pngnote.py         names the generator inside a PNG
# ----------------------------------------------------------------------------

import struct
import zlib

SIGNATURE = b"\x89PNG\r\n\x1a\n"
HEADER_END = 8 + 25


def mark(png, note):
    """Puts a tEXt comment right after the PNG header chunk."""
    text = f"Comment\0{note}".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    with open(png, "rb") as handle:
        data = handle.read()
    if not data.startswith(SIGNATURE) or data[12:16] != b"IHDR":
        raise ValueError(f"{png} is not a PNG")
    with open(png, "wb") as handle:
        handle.write(data[:HEADER_END] + chunk + data[HEADER_END:])
