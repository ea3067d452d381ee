# ----------------------------------------------------------------------------
# __init__.py : own layout checks on built GDS
# ----------------------------------------------------------------------------


class CheckError(ValueError):
    pass


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def over_cells(check, names, read, unit, site):
    """Lines and exit code of check over the named cells, read(name) giving each its flags."""
    lines = []
    flagged, unchecked, clean = 0, 0, 0
    for name in names:
        try:
            flags = read(name)
        except CheckError as error:
            lines.append(f"{name}: {error}")
            unchecked += 1
            continue
        lines += [f"{name}: {flag}" for flag in flags]
        flagged += len(flags)
        clean += not flags

    if clean == len(names):
        lines.append(f"{check}: {count(clean, unit)} clean")
        return lines, 0
    lines.append(f"{check}: {count(flagged, site)} flagged, {count(unchecked, unit)} not checked, "
                 f"{clean} of {count(len(names), unit)} clean")
    return lines, 1
