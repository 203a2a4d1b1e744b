# Two tests that pass, for the runner's own test.
namespace import -force tcltest::*
test runner-case-1 "passes" -body { expr {1 + 1} } -result 2
test runner-case-2 "passes too" -body { expr {2 + 2} } -result 4
