"""hibtherm sensor tools"""
