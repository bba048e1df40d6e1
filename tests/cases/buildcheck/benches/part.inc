* nothing built
