# Row file copies for tests


def changed_copy(good, tmp_path, old=None, new=None, text=None):
    """A row file (good, or text) with one change, written to tmp_path."""
    text = good.read_text() if text is None else text
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "rows.toml"
    path.write_text(text)
    return path
