package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan
test smoke-1 {package loads} -body { copadscan::spice_number 1.5k } -result 1500.0
cleanupTests
