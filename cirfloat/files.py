from pathlib import Path


def write_atomically(path, write):
    """Calls write on a temporary beside path and moves it into place only when it succeeds."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.stem + ".part" + path.suffix)
    try:
        write(temporary)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def write_together(folder, texts):
    """Writes {name: text} into folder. Every file goes to a temporary first, and the temporaries
    replace their files in the mapping's order only once all are written, so a failure leaves the
    old set. Returns the paths in that order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / name for name in texts]
    temporaries = [path.with_name(path.name + ".part") for path in paths]
    try:
        for temporary, text in zip(temporaries, texts.values()):
            temporary.write_text(text)
        for temporary, path in zip(temporaries, paths):
            temporary.replace(path)
    finally:
        for temporary in temporaries:
            temporary.unlink(missing_ok=True)
    return paths
