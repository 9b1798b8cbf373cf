# Runner input: a test file after one that stops, using the same name as an array

case "runner case after the stop" {
    set shared(b) 2
}
