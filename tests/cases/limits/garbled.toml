kind = "analog"
[[corner]]
name = "tt_room
