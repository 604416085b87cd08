"""Line wrapping for the SPICE files that the scripts in this folder type."""


def wrap(line, width=110):
    """Breaks a long SPICE line into continuation lines ('+')."""
    words, lines, cur = line.split(), [], ""
    for w in words:
        if cur and len(cur) + 1 + len(w) > width:
            lines.append(cur)
            cur = "+ " + w
        else:
            cur = (cur + " " + w) if cur else w
    lines.append(cur)
    return "\n".join(lines)
