from twostep import session


def test_errors_are_told_from_warnings():
    assert session.ERROR.search("Error: measure  t1  when(WHEN) : out of interval")
    assert session.ERROR.search(" meas tran t1 when v(a)=2 rise=1 failed!")
    assert not session.ERROR.search("Warning: Dynamic gmin stepping failed")
    assert not session.ERROR.search("Note: True gmin stepping completed")
