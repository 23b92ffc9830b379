# PNG source note

import struct
import zlib


# Add a text chunk after the PNG header so the picture names its script
def tag_png(path, text):
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Comment\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end_of_header = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:end_of_header] + chunk + data[end_of_header:])
