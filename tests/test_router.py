# =============================================================================
#  test_router.py : maze router on the column layer's shapes
# =============================================================================

import pytest

from icvara.recipes.columns import Layout
from icvara.recipes.router import RouteError, Router


def router(layout):
    return Router(layout, (0.255, 5.1), (0.07, 3.5), [(0.21, 3.35)], [(0.1, 3.4)])


def test_two_pads_join_clean():
    layout = Layout("route")
    layout.add("m1", (0.175, 0.5, 0.335, 0.8), "A")
    layout.add("m1", (3.745, 2.5, 3.905, 2.8), "A")
    route = router(layout)
    starts = [route.starts("A", "m1", box) for _, box in
              [(s.layer, s.box) for s in layout.shapes]]
    route.route_all({"A": starts}, ["A"])
    route.finish()
    assert layout.check() == []


def test_wall_of_another_net_is_crossed_on_metal2():
    layout = Layout("route")
    layout.add("m1", (0.175, 1.5, 0.335, 1.8), "A")
    layout.add("m1", (3.745, 1.5, 3.905, 1.8), "A")
    layout.add("m1", (2.0, 0.0, 2.2, 3.5), "B")
    route = router(layout)
    starts = [route.starts("A", "m1", s.box) for s in layout.shapes if s.net == "A"]
    route.route_all({"A": starts}, ["A"])
    route.finish()
    assert layout.check() == []
    assert any(s.layer == "via1" for s in layout.shapes)


def test_closed_pad_fails():
    layout = Layout("route")
    layout.add("m1", (0.175, 1.5, 0.335, 1.8), "A")
    layout.add("m1", (3.745, 1.5, 3.905, 1.8), "A")
    # a ring of another net on poly and both metals around the second pad
    for layer in ("poly", "m1", "m2"):
        layout.add(layer, (3.3, 1.1, 4.35, 1.25), "B")
        layout.add(layer, (3.3, 2.05, 4.35, 2.2), "B")
        layout.add(layer, (3.3, 1.1, 3.45, 2.2), "B")
        layout.add(layer, (4.2, 1.1, 4.35, 2.2), "B")
    route = router(layout)
    starts = [route.starts("A", "m1", s.box) for s in layout.shapes
              if s.net == "A"]
    with pytest.raises(RouteError, match="no route for A"):
        route.route_all({"A": starts}, ["A"])


def test_routed_net_in_the_way_is_ripped_and_routed_again():
    layout = Layout("route")
    for box, net in (((0.175, 1.5, 0.335, 1.8), "A"), ((3.745, 1.5, 3.905, 1.8), "A"),
                     ((1.705, 0.4, 1.865, 0.7), "B"), ((1.705, 2.6, 1.865, 2.9), "B")):
        layout.add("m1", box, net)
    route = router(layout)
    starts = {net: [route.starts(net, "m1", s.box) for s in layout.shapes if s.net == net]
              for net in ("A", "B")}
    route.route_all(starts, ["B", "A"])
    route.finish()
    assert layout.check() == []
