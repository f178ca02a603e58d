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
    """Writes {name: text} into folder, as replace_together does. Returns the paths in order."""
    folder = Path(folder)
    return replace_together([(folder / name, lambda temporary, text=text: temporary.write_text(text))
                             for name, text in texts.items()])


def replace_together(writes):
    """Calls each write on a temporary beside its path. The temporaries replace their files in
    order only once all are written, so a failure leaves the old set. Returns the paths."""
    paths = [Path(path) for path, _ in writes]
    temporaries = [path.with_name(path.stem + ".part" + path.suffix) for path in paths]
    try:
        for path, temporary, (_, write) in zip(paths, temporaries, writes):
            path.parent.mkdir(parents=True, exist_ok=True)
            write(temporary)
        for temporary, path in zip(temporaries, paths):
            temporary.replace(path)
    finally:
        for temporary in temporaries:
            temporary.unlink(missing_ok=True)
    return paths
