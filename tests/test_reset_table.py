# ==============================================================================
# test_reset_table.py         Register reset table against the RTL
# ==============================================================================
import pytest

from gamrel import reset_table
from gamrel_model.registers import RESET

GOOD_WORDS = {0: 0x0001, 1: 29, 2: 0x0000, 3: 0x0080, 4: 0x7A22, 5: 0x000A, 6: 16, 7: 1515, 8: 236, 9: 1, 10: 16,
              11: 0x0098}
GOOD_LOG   = "".join(f"read {address} {word:016b}\n" for address, word in GOOD_WORDS.items()) + "read-back done\n"


# ------------------------------------------------------------------------------
# Generated header
# ------------------------------------------------------------------------------

def test_committed_header_is_the_generators_output():
    assert reset_table.HEADER.read_text() == reset_table.header_text()


def test_header_carries_every_value():
    text = reset_table.header_text()
    assert text.splitlines()[0] == reset_table.NOTICE
    assert "localparam logic [11:0] RESET_GAIN          = 12'd1515;" in text
    assert "localparam logic [23:0] RESET_FRAC          = 24'h800000;" in text
    assert text.count("localparam") == len(RESET)


@pytest.mark.parametrize("change", [
    dict(gain=4096), dict(vg=-1), dict(ratio=300), dict(nint=3), dict(verify_log2=13), dict(trim=16.0),
    dict(hold=True), dict(spare=1),
])
def test_bad_table_fails(change):
    with pytest.raises(ValueError):
        reset_table.header_text(dict(RESET, **change))


def test_missing_value_fails():
    table = dict(RESET)
    del table["bank"]
    with pytest.raises(ValueError):
        reset_table.header_text(table)


# ------------------------------------------------------------------------------
# Read-back through the register port
# ------------------------------------------------------------------------------

def test_rtl_reads_back_the_reset_table():
    words = reset_table.parse_readback(reset_table.run_readback())
    assert sorted(words) == list(range(12))
    assert reset_table.readback_differences(words) == []


def test_known_words_decode():
    values = reset_table.decode_readback(GOOD_WORDS)
    assert values == RESET
    assert reset_table.parse_readback(GOOD_LOG) == GOOD_WORDS


@pytest.mark.parametrize("address, word, names", [
    (4, 0x7A28, ["vg"]), (4, 0xFA22, []), (7, 3616, ["gain"]), (8, 256, ["ratio"]), (3, 0x0081, ["frac"]),
    (11, 0x0089, ["search_log2", "verify_log2"]), (0, 0x0000, ["frac_mode"]),
])
def test_each_difference_is_found(address, word, names):
    found = reset_table.readback_differences({**GOOD_WORDS, address: word})
    assert [item[0] for item in found] == names


@pytest.mark.parametrize("log", [
    "",
    GOOD_LOG.replace("read-back done\n", ""),
    GOOD_LOG.replace(f"read 7 {GOOD_WORDS[7]:016b}", f"read 7 {GOOD_WORDS[7]:016b}"[:-2] + "x1"),
    GOOD_LOG.replace(f"read 7 {GOOD_WORDS[7]:016b}", "read 7 z"),
    GOOD_LOG + "read 3 0000000010000000\n",
    GOOD_LOG.replace("read 9 0000000000000001", "read nine 0000000000000001"),
])
def test_garbled_readback_fails(log):
    with pytest.raises(ValueError):
        reset_table.parse_readback(log)


def test_missing_address_fails():
    words = dict(GOOD_WORDS)
    del words[10]
    with pytest.raises(ValueError):
        reset_table.readback_differences(words)


def test_broken_rtl_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module gamrel_logic (input logic a\nendmodule\n")
    with pytest.raises(ValueError):
        reset_table.run_readback(files=[broken])
