[conveyor
note = "bracket never closed
[[conveyor.group]]
name = nbias
