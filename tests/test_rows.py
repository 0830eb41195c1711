import pytest

from iris import rows
from tests.cells.common import new_layout


def channel_with(first, second):
    layout = new_layout()
    channel = rows.Channel(layout.create_cell("scratch"), ("gn", "gp"), 0.0)
    channel.columns["Metal4"] = [first, second]
    return channel


@pytest.mark.parametrize("order", [0, 1])
def test_columns_just_too_close_are_refused(order):
    columns = [("gn", 10.0, 0.0, 5.0), ("gp", 10.50, 2.0, 8.0)]
    channel = channel_with(*(columns if order == 0 else columns[::-1]))
    with pytest.raises(RuntimeError, match="touch"):
        channel.check()


@pytest.mark.parametrize("order", [0, 1])
def test_columns_just_apart_pass(order):
    columns = [("gn", 10.0, 0.0, 5.0), ("gp", 10.52, 2.0, 8.0)]
    channel = channel_with(*(columns if order == 0 else columns[::-1]))
    channel.check()


def test_columns_apart_in_height_pass():
    channel_with(("gn", 10.0, 0.0, 5.0), ("gp", 10.0, 5.51, 8.0)).check()
    with pytest.raises(RuntimeError):
        channel_with(("gn", 10.0, 0.0, 5.0), ("gp", 10.0, 5.49, 8.0)).check()


def test_columns_of_one_net_may_meet():
    channel_with(("gn", 10.0, 0.0, 5.0), ("gn", 10.0, 2.0, 8.0)).check()


def test_run_outside_the_channel_is_checked_too():
    layout = new_layout()
    channel = rows.Channel(layout.create_cell("scratch"), ("gn",), 0.0)
    channel.columns["Metal4"] = [("gn", 10.0, 0.0, 5.0)]
    with pytest.raises(RuntimeError):
        channel.check([("IB", 10.3, 1.0, 2.0)])
