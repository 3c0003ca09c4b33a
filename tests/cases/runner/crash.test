package require tcltest
namespace import ::tcltest::*

error "suite stops before any case"
