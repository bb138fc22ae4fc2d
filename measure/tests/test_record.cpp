#include "check.hpp"
#include "taprill/record.hpp"

using taprill::Record;

TEST_CASE("record reads numbers, lists and words")
{
    const auto record = Record::parse("# codes\ngap_tck = 10\nedges = 1 2.5 -3e-3\ncorner = slow  # comment\n", "plain");
    CHECK(record.number("gap_tck") == 10);
    CHECK(record.numbers("edges", 3)[2] == -3e-3);
    CHECK(record.word("corner") == "slow");
    CHECK(!record.has("missing"));
}

TEST_CASE("record refuses what it cannot read")
{
    CHECK_THROWS(Record::parse("gap = 1\ngap = 2\n", "twice"), "given twice");
    CHECK_THROWS(Record::parse("gap\n", "bare"), "bare:1");
    CHECK_THROWS(Record::parse("gap =\n", "empty"), "has no value");
    CHECK_THROWS(Record::parse("two words = 1\n", "spaced"), "expected");
    const auto record = Record::parse("gap = 1 2\nword = x\n", "sizes");
    CHECK_THROWS(record.number("gap"), "not 1");
    CHECK_THROWS(record.numbers("word"), "not a finite number");
    CHECK_THROWS(record.number("none"), "no entry none");
    CHECK_THROWS(Record::read("/nonexistent/codes.txt"), "cannot open");
}

TEST_CASE("record writes what it reads")
{
    Record record;
    record.set("gap_tck", 10);
    record.set("edges", std::vector<double>{1.5, -2});
    record.set("corner", std::string("tt"));
    const auto again = Record::parse(record.text(), "again");
    CHECK(again.numbers("edges", 2)[1] == -2);
    CHECK(again.word("corner") == "tt");
    CHECK_THROWS(record.set("bad", std::vector<double>{}), "empty");
}

TEST_MAIN()
