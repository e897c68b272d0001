# deck_two_rules.drc    two rule messages in the kit deck's form
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
end.().output("M3.c1", "Min. Metal3 endcap enclosure of Via2 = 0.06")
