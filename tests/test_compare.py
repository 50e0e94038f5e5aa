import numpy as np
import pytest

from model import compare, lane, measure, wordmap

PLACES = {"a_msb": (0, "msb"), "a_lsb": (0, "lsb"), "b_msb": (1, "msb"), "b_lsb": (1, "lsb")}


def received(symbols, places, period, latency, count):
    streams = {}
    for name, (offset, bit) in places.items():
        index = period * np.arange(count) + offset + latency
        streams[name] = compare.bit_of(symbols, bit)[index]
    return streams


def test_mapped_compare_finds_the_latency_and_no_errors():
    symbols = lane.lane_symbols()
    streams = received(symbols, PLACES, 2, 40, 100)
    errors, count, latency = compare.compare(streams, symbols, PLACES, 2, range(0, 80))
    assert (errors, latency) == (0, 40)
    assert count == sum(np.count_nonzero(2 * np.arange(100) + 40 + offset >= lane.PREAMBLE)
                        for offset, _ in PLACES.values())


def test_mapped_compare_catches_swapped_places():
    symbols = lane.lane_symbols()
    streams = received(symbols, PLACES, 2, 40, 100)
    swapped = {"a_msb": PLACES["b_msb"], "a_lsb": PLACES["b_lsb"], "b_msb": PLACES["a_msb"], "b_lsb": PLACES["a_lsb"]}
    errors, count, _ = compare.compare(streams, symbols, swapped, 2, range(0, 80))
    assert errors > count // 5


def test_mapped_compare_counts_a_flipped_bit():
    symbols = lane.lane_symbols()
    streams = received(symbols, PLACES, 2, 40, 100)
    streams["b_lsb"][50] ^= 1
    assert compare.compare(streams, symbols, PLACES, 2, range(0, 80))[0] == 1


def test_mapped_compare_refuses_nothing_in_range():
    symbols = lane.lane_symbols()
    with pytest.raises(measure.MeasurementError):
        compare.compare({"a_msb": np.array([1, 0])}, symbols, PLACES, 2, range(1000, 1001))


def test_gray_bits_of_symbols():
    assert list(compare.bit_of([-3, -1, 1, 3], "msb")) == [0, 0, 1, 1]
    assert list(compare.bit_of([-3, -1, 1, 3], "lsb")) == [0, 1, 1, 0]


def test_word_map_document_parses():
    maps = wordmap.load()
    assert len(maps.stream4) == 8 and len(maps.stream2) == 16 and len(maps.branch) == 8
    offsets = sorted(offset for offset, bit in maps.stream2.values() if bit == "msb")
    assert offsets == sorted(set(offsets))


def test_word_map_refuses_garbled_rows():
    good = "## 4 GHz streams\n| Stream | Offset | Bit |\n|---|---|---|\n| s | 1 | MSB |\n"
    tail = "## 2 GHz streams\n| Stream | Offset | Bit |\n| t | 0 | LSB |\n## Branch at 250 MHz\n| Word bit | Offset | Bit |\n| w0 | 0 | MSB |\n"
    assert wordmap.parse(good + tail).stream4 == {"s": (1, "msb")}
    with pytest.raises(wordmap.WordMapError):
        wordmap.parse(good.replace("| 1 |", "| one |") + tail)
    with pytest.raises(wordmap.WordMapError):
        wordmap.parse(good.replace("MSB", "MID") + tail)
    with pytest.raises(wordmap.WordMapError):
        wordmap.parse(good)
