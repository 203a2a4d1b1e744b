# One test that passes and one that fails, for the runner's own test.
namespace import -force tcltest::*
test runner-case-1 "passes" -body { expr {1 + 1} } -result 2
test runner-case-2 "fails on purpose" -body { expr {1 + 1} } -result 3
