# ------------------------------------------------------------------
# test_primitives_library.py   orders, straps, rings and cmim arrays
# ------------------------------------------------------------------
import pytest

from taivo.layout import pdk, rings, straps
from taivo.layout.arrays import DUMMY, centred_order, centroid_slots, mirror_array, unit_array
from taivo.layout.cmim_array import cmim_array
from taivo.layout.geometry import Box, Drawing

F  = 1e-15
NM = 0.001


@pytest.fixture()
def layout():
    return pdk.new_layout()


# ------------------------------------------------------------------
# Common-centroid orders
# ------------------------------------------------------------------
@pytest.mark.parametrize("count", [1, 2, 3, 7, 16, 17])
def test_order_is_a_permutation(count):
    assert sorted(centred_order(count)) == list(range(count))


@pytest.mark.parametrize("count", [1, 2, 3, 7, 16, 17])
def test_first_k_units_are_centred(count):
    order = centred_order(count)
    centre = (count - 1) / 2
    for k in range(1, count + 1):
        centroid = sum(order[:k]) / k
        assert abs(centroid - centre) <= 0.5 + 1e-9, (count, k, order[:k])


def test_order_of_sixteen_by_hand():
    # slots 7 and 8 straddle the centre 7.5; each pair then widens the set
    assert centred_order(16)[:6] == [7, 8, 6, 9, 5, 10]


@pytest.mark.parametrize("count", [0, -1, -16, 2.0, "16", None, True])
def test_order_needs_a_positive_count(count):
    with pytest.raises(ValueError):
        centred_order(count)


@pytest.mark.parametrize("counts", [{"MREF": 1, "MOUT": 8}, {"MOUT": 8, "MREF": 1},
                                    {"A": 2, "B": 6}, {"B": 6, "A": 2}, {"A": 3, "B": 4}])
def test_mirror_slots_are_centred_palindromes(counts):
    slots = centroid_slots(counts)
    assert slots == slots[::-1]
    centre = (len(slots) - 1) / 2
    for name, count in counts.items():
        places = [index for index, slot in enumerate(slots) if slot == name]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(centre)


def test_one_to_eight_puts_the_reference_in_the_middle():
    assert centroid_slots({"MREF": 1, "MOUT": 8}) == ["MOUT"] * 4 + ["MREF"] + ["MOUT"] * 4


def test_mirror_slots_interleave_evenly():
    slots = centroid_slots({"A": 4, "B": 4})
    assert slots in (["A", "B", "A", "B", "B", "A", "B", "A"], ["B", "A", "B", "A", "A", "B", "A", "B"])


@pytest.mark.parametrize("counts", [{}, {"MREF": 0, "MOUT": 8}, {"MREF": -1}, {"MREF": 1.0},
                                    {"A": 1, "B": 3}])
def test_mirror_slots_refuse_bad_counts(counts):
    with pytest.raises(ValueError):
        centroid_slots(counts)


# ------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------
def test_unit_array_takes_any_cell(layout):
    cell = pdk.ptap1(layout, 2.0, 2.0)
    array = unit_array(layout, "taps", cell, 5)
    assert array.slots[0] == array.slots[-1] == DUMMY
    assert sorted(array.order) == [1, 2, 3, 4, 5]
    placed = sorted(instance.dcplx_trans.disp.x for instance in array.cell.each_inst())
    assert len(placed) == 7
    assert all(b - a == pytest.approx(array.pitch, abs=NM) for a, b in zip(placed, placed[1:]))


@pytest.mark.parametrize("count", [0, -4])
def test_unit_array_needs_units(layout, count):
    with pytest.raises(ValueError):
        unit_array(layout, "none", pdk.ptap1(layout), count)


def test_mirror_array_needs_units(layout):
    with pytest.raises(ValueError):
        mirror_array(layout, "none", {"MREF": ("IN", 0), "MOUT": ("OUT", 8)}, 2.0, 0.6, 4, gate="IN")


def test_row_refuses_a_ring_it_cannot_draw(layout):
    from taivo.layout.mos import mos_block
    unit = mos_block(layout, "unit", "nmos", 2.0, 0.6, 4)
    with pytest.raises(ValueError, match="ring"):
        unit_array(layout, "row", unit, 2, nets={"D": "D{code}", "G": "G", "S": "VSS"},
                   dummy_nets={"D": "VSS", "G": "VSS", "S": "VSS"}, ring="n")


# ------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------
def test_strap_widths_by_hand():
    # section 2.15: 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 16 on TopMetal2
    assert straps.width(4.0, "Metal3") == pytest.approx(2.0)
    assert straps.width(30.0, "TopMetal1") == pytest.approx(2.0)
    assert straps.width(500.0, "TopMetal2") == pytest.approx(31.25)
    assert straps.width(5.0, "Metal1") == pytest.approx(5.0)


def test_via_arrays_by_hand():
    # 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1, 10 mA a TopVia2, 0.3 mA a contact
    assert straps.cuts(4.0, "Via2") == 10
    assert straps.cuts(4.0, "TopVia1") == 3
    assert straps.cuts(30.0, "TopVia2") == 3
    assert straps.cuts(0.31, "Cont") == 2
    item = straps.strap(4.0, "Metal3")
    assert (item.width, item.cut, item.cuts) == (2.0, "Via2", 10)
    assert item.columns * item.rows >= item.cuts
    assert item.columns == 4          # (2.0 - 0.2 - 0.19) / 0.5 + 1


@pytest.mark.parametrize("layer, narrow, least, past", [
    ("Metal1", 0.36, 0.16, 0.37),
    ("Metal2", 0.60, 0.20, 0.31),
    ("Metal5", 0.60, 0.20, 0.31),
])
def test_current_just_past_the_narrow_limit(layer, narrow, least, past):
    assert straps.width(narrow, layer) == pytest.approx(least)
    assert straps.width(narrow + 0.001, layer) == pytest.approx(past)
    assert straps.capacity(least, layer) == pytest.approx(narrow)
    assert straps.capacity(past, layer) >= narrow + 0.001


def test_current_just_past_the_least_top_metal():
    # 1.64 um of TopMetal1 carries 24.6 mA
    assert straps.width(24.6, "TopMetal1") == pytest.approx(1.64)
    assert straps.width(24.61, "TopMetal1") == pytest.approx(1.65)
    assert straps.capacity(1.64, "TopMetal1") == pytest.approx(24.6)


@pytest.mark.parametrize("current", [0.05, 0.36, 0.5, 2.0, 7.3, 40.0])
@pytest.mark.parametrize("layer", list(straps.LINES))
def test_every_width_carries_its_current(current, layer):
    assert straps.capacity(straps.width(current, layer), layer) >= current - 1e-9


def test_via_count_just_past_one_cut():
    assert straps.cuts(0.4, "Via1") == 1
    assert straps.cuts(0.401, "Via1") == 2


@pytest.mark.parametrize("layer", ["Metal6", "metal2", "TopMetal3", "", "nokit"])
def test_unknown_layer_fails(layer):
    with pytest.raises(ValueError, match="no metal layer"):
        straps.width(1.0, layer)
    with pytest.raises(ValueError):
        straps.strap(1.0, layer)


def test_unknown_cut_fails():
    with pytest.raises(ValueError, match="no cut layer"):
        straps.cuts(1.0, "Via5")


@pytest.mark.parametrize("current", [0, -1.0, float("nan"), float("inf"), "4", None, True])
def test_garbled_current_fails(current):
    with pytest.raises(ValueError):
        straps.width(current, "Metal2")


def test_width_follows_the_average_of_a_pulsed_current():
    # 8 mA for half the time is 4 mA on average, 2.0 um of Metal3; a longer duty is wider
    half = straps.Current(8.0, 0.5)
    assert (half.peak, half.average) == (8.0, 4.0)
    assert straps.width(half, "Metal3") == pytest.approx(2.0)
    assert straps.width(straps.Current(8.0, 0.5013), "Metal3") == pytest.approx(2.01)
    assert straps.cuts(straps.Current(0.8, 0.5), "Via2") == 1
    assert straps.cuts(straps.Current(0.8, 0.5013), "Via2") == 2
    assert straps.strap(half, "Metal3").current == half


def test_currents_in_turn_add_their_averages():
    joined = straps.in_turn(straps.Current(30.0, 0.5), straps.Current(51.0, 0.25 / 6))
    assert joined.peak == pytest.approx(51.0)
    assert joined.average == pytest.approx(15.0 + 2.125)
    with pytest.raises(ValueError):
        straps.in_turn(straps.Current(10.0, 0.6), straps.Current(10.0, 0.6))


@pytest.mark.parametrize("duty", [0, 0.0, -0.1, 1.001, float("nan"), float("inf"), "0.5", None, True])
def test_duty_outside_zero_to_one_fails(duty):
    with pytest.raises(ValueError):
        straps.Current(10.0, duty)


def test_width_below_the_layout_rules_fails():
    with pytest.raises(ValueError):
        straps.capacity(0.1, "Metal1")


def test_least_widens_a_strap_only_when_larger():
    assert straps.strap(0.1, "Metal3", least=0.6).width == pytest.approx(0.6)
    assert straps.strap(4.0, "Metal3", least=0.6).width == pytest.approx(2.0)


def test_stack_goes_up_only(layout):
    draw = Drawing(layout, "stack")
    with pytest.raises(ValueError):
        straps.draw_stack(draw, 1.0, "TopMetal1", "Metal3", 0, 0)
    pad = straps.draw_stack(draw, 4.0, "Metal3", "TopMetal1", 0, 0)
    assert pad.width >= 2.0 and pad.height >= 2.94 - 1e-6


# ------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------
@pytest.mark.parametrize("maker", [rings.ptap_ring, rings.ntap_ring, rings.isolbox_ring])
def test_ring_needs_room_inside(layout, maker):
    with pytest.raises(ValueError):
        maker(Drawing(layout, "ring"), Box(0, 0, 0, 5))


# ------------------------------------------------------------------
# cmim arrays
# ------------------------------------------------------------------
def test_cmim_array_capacitance_by_hand(layout):
    array = cmim_array(layout, "caps", 28.8, 28.8, 4, 4)
    # 16 x (829.44 um2 x 1.5 fF + 115.2 um x 40 aF) = 16 x 1248.768 fF
    assert array.capacitance() == pytest.approx(19980.288 * F, rel=1e-9)
    # bcs and wcs scale the area term only: 16 x (1119.744 + 4.608) and 16 x (1368.576 + 4.608)
    assert array.capacitance("bcs") == pytest.approx(17989.632 * F, rel=1e-9)
    assert array.capacitance("wcs") == pytest.approx(21970.944 * F, rel=1e-9)


def test_cmim_array_of_unequal_sides(layout):
    array = cmim_array(layout, "caps", 10.0, 20.0, 2, 3)
    # 6 x (200 um2 x 1.5 fF + 60 um x 40 aF)
    assert array.capacitance() == pytest.approx(6 * 302.4 * F, rel=1e-9)


@pytest.mark.parametrize("cap", ["tt", "nokit", "", None])
def test_cmim_array_refuses_an_unknown_corner(layout, cap):
    array = cmim_array(layout, "caps", 10.0, 10.0, 1, 1)
    with pytest.raises(ValueError):
        array.capacitance(cap)


@pytest.mark.parametrize("columns, rows", [(0, 4), (4, 0), (-1, 4), (4, 2.0)])
def test_cmim_array_needs_units(layout, columns, rows):
    with pytest.raises(ValueError):
        cmim_array(layout, "caps", 10.0, 10.0, columns, rows)


def test_cmim_array_needs_positive_sides(layout):
    with pytest.raises(ValueError):
        cmim_array(layout, "caps", 0.0, 10.0, 4, 4)
