import runpy


def test_generated_cases_are_current(cases, tmp_path):
    generator = runpy.run_path(str(cases / "make_cases.py"))
    generator["main"](["make_cases.py", str(tmp_path)])
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.dat"))
    assert made
    for relative in made:
        assert (tmp_path / relative).read_text() == (cases / relative).read_text(), relative
