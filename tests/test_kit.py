import pytest

from jurna.kit import KitError, check_length, length_bins

W_UM = 2.0


# LENGTH BINS

def test_nfet_lvt_starts_at_minimum():
    assert length_bins("nfet_01v8_lvt", W_UM)[0][0] == pytest.approx(0.15)


def test_pfet_lvt_starts_at_minimum():
    assert length_bins("pfet_01v8_lvt", W_UM)[0][0] == pytest.approx(0.35)


def test_nfet_3v3_ends_below_0p91():
    assert length_bins("nfet_03v3_nvt", W_UM)[-1][1] < 0.91


# LENGTH CHECKS

# The kit's bins for nfet_03v3_nvt stop at lmax = 0.908 um, so 0.905 um is the
# last length on the 5 nm grid that has a model.
@pytest.mark.parametrize("device, l_um", [
    ("nfet_01v8_lvt", 0.15),
    ("nfet_01v8_lvt", 20.195),
    ("pfet_01v8_lvt", 0.35),
    ("pfet_01v8_lvt", 20.195),
    ("nfet_03v3_nvt", 0.5),
    ("nfet_03v3_nvt", 0.905),
])
def test_length_inside_range(device, l_um):
    check_length(device, l_um, W_UM)


@pytest.mark.parametrize("device, l_um", [
    ("nfet_01v8_lvt", 0.145),
    ("nfet_01v8_lvt", 20.2),
    ("pfet_01v8_lvt", 0.345),
    ("pfet_01v8_lvt", 20.2),
    ("nfet_03v3_nvt", 0.495),
    ("nfet_03v3_nvt", 0.91),
])
def test_length_outside_range(device, l_um):
    with pytest.raises(KitError, match=device):
        check_length(device, l_um, W_UM)


# UNKNOWN DEVICE

def test_unknown_device():
    with pytest.raises(KitError, match="nfet_00v0"):
        length_bins("nfet_00v0", W_UM)
    with pytest.raises(KitError, match="nfet_00v0"):
        check_length("nfet_00v0", 0.5, W_UM)
