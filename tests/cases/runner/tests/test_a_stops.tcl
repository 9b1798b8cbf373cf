# Runner input: a test file that sets a global and stops after its first case

case "runner first case" {
    set shared 1
}
error "this file stops here"
