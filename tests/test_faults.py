def test_c_in_at_a_tenth_fails_the_passives(planted):
    result = planted("c_in_tenth", "tests/test_sizing.py::test_passives")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAILED tests/test_sizing.py::test_passives" in result.stdout
    assert "input_stage.XCIN" in result.stdout
